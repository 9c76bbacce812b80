Reset switch too weak at ss_cold
================================

With the real phase generator, the CSA output in the idle frame after a 200 aC hit stayed 13.8 mV
away from the idle frame after an idle frame at ss_cold (``frame_hygiene`` at commit b5dc916),
against 1.3 mV at tt. A probe with ideal gates and the same reset end had read 1.0 mV.

The CSA input sits at 0.76 V at ss_cold and the gate reaches 1.71 V, so the standard-threshold
switch has about 0.2 V of drive. The real gate spends about 0.3 ns on each edge before the switch
conducts well, and in the flat top that is left the loop's slow, ringing tail did not finish.
Wider standard switches helped ss_cold (4 um: 0.14 mV in the probe) but made the reset loop ring at
tt (1.6 mV).

The switch and its input-side dummy are now lvt devices at the same sizes: the drift after 200 aC
is 1.77 mV at ss_cold, 1.91 mV at tt and 0.63 mV at ff_hot (``frame_hygiene`` at commit 138de1f),
still above the 1.2 mV of the row ``reset_residue``.
