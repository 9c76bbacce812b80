Injection count read while the counter rippled
==============================================

With the hit at 1.5 ns, ``inject`` at tt read 16 counts with injections and 16 without (commit
b523f0a), although ``hit`` rose once in each of the 32 injection frames and in none after them.

The injections now fire about 3.55 ns into their frames, and the bench read the counter at 4.9 ns
into the frame of the last injection. The count from 31 to 32 toggles six ripple stages, which were
still settling 1.35 ns after the fire, so the read caught a half-rippled value.

Each count is now read at the end of the frame after the last one that could fire, and the run is
one frame longer, so the frames without an injection are still 32. ``inject`` then counts 32 and 0
at every corner (commit 138de1f).
