Counting under mismatch
=======================

The hit and test-mode benches ran only without mismatch, and the one row with samples was the
residual offset. With the kit's device mismatch in the whole channel (``hits`` and ``inject``, 16
fixed seeds, the rows ``mismatch_*``), the channel loses hits at ss_cold and injections at ff_hot:

- ``hits`` at ss_cold: in 7 of the 16 samples the lone hit is lost from its frame. It fires 3.51 to
  3.82 ns after its start, after the next edge, in samples 2, 6, 9, 10 and 12, and not within 4 ns
  in samples 1 and 16, which also lose the burst.
- ``hits`` at tt and ff_hot: 3 and 2 of the 16 samples go wrong. At tt samples 1 and 16 fire the
  lone hit 4.10 and 4.00 ns after the hit's start, and sample 6 fires a burst hit 3.54 ns after its
  start, after the next edge; at ff_hot sample 1 fires its lone hit 3.84 ns after its start and
  sample 16 a burst hit 3.58 ns after.
- ``inject`` at ff_hot, where the injected charge is smallest: 0, 1, 27 and 0 counts for 32 in
  samples 1, 6, 14 and 16. Sample 1 also counts 19 at tt and 31 at ss_cold. The shaper's peak after
  an injection spreads from 3.55 to 7.36 mV over the samples at ff_hot (5.55 mV without mismatch)
  and from 5.51 to 8.72 mV at tt (7.24 mV). No sample counted in the 32 frames with nothing to
  inject.

Cause, as measured
------------------

At ss_cold without mismatch the discriminator fires 2.1 ns after the shaper crosses the 3.8 mV
threshold, so a hit that starts 1.5 ns after the edge fires 3.32 to 3.43 ns after its start, 0.07 to
0.18 ns before the next edge. Any sample that is slower loses the hit from its frame.

The largest single spread is the bias core's. Its single unit devices (1 um by 2 um nfets, 2 um by 2
um pfets) give vbn a spread of 16.3 mV (one sigma, 16 samples, DC operating point at ss_cold), and
every current of the channel follows it. The seven failing samples are among the nine with the
lowest bias: the CSA's cascode gate spreads from 1.060 to 1.224 V with it, and no sample with the
gate above 1.16 V failed.

For the injections at ff_hot, the low MIM corner leaves the smallest injected charge of the three
corners, and its peak at the shaper clears the threshold by less than the samples move the shaper's
level. At the end of an idle frame that level spreads from -0.3 to +1.6 mV over the 16 samples at
ss_cold (0.78 mV without mismatch), and the CSA's output after the reset's release moves with it, as
the release charge of the design review's R21 would.

Attempts
--------

Each attempt ran on a working copy, which is not kept, with ``hits`` at ss_cold over the same 16
seeds; the draws of a changed device differ from the committed circuit's.

1. The width lock's trim device (``xup3``) removed, so the reset ends about 0.08 ns later: 7 of 16
   samples still lose hits at ss_cold, the same count as the committed circuit.
2. The reset switch and its dummy at half width (1 um and 0.49 um), to halve their release charge's
   spread: 12 of 16 samples lose hits at ss_cold. The slower reset costs more than the smaller
   charge gains.
3. Each device of the bias core as four unit devices, two strings of two in series, with the
   resistor 47 um long, so the unit's W/L stands at four times its area. With the resistor
   unchanged, vbn's spread fell from 16.3 to 5.3 mV and the cascode gate's from 42.8 to 18.3 mV (DC
   operating points, 16 samples at ss_cold); 47 um then put vbn and vbp within 2 and 4 mV of the
   committed core at the three corners. Still 6 of 16 samples lose hits at ss_cold, and sample 2
   also at tt (3.61 ns); at ff_hot, 3 samples count 0, 29 and 27 for 32 injections. Without mismatch
   the hits fired 3.38 ns after their start at ss_cold, so the nominal margin stays under 0.15 ns.
   Not kept: it does not hold the rows, and it was not run at the crossings or against the other
   rows.

The rows stay listed with the committed circuit's figures. What they need is a discriminator that
decides well within 2 ns of the crossing at ss_cold, the case ``disc_burst_ss`` already lists,
against a power row that is already missed.

Every figure in this note is from ``signoff sim signoff/channel.toml BENCH --corner C --samples 16``
on the schematic front end and phase generator with the discriminator core extracted, at commit
fb536f0 with the rows added, or on the working copies named above. The CI run at commit 5bdee70 gave
the same hit figures, and the test-mode figures at tt and ss_cold and the injection peaks. The bias
and cascode levels are DC operating points of the same decks run with ngspice on copies of the runs'
decks.
