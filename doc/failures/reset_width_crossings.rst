Reset width at the crossings
============================

The one-shot of the first clamped frame set the reset's end from an RC delay on the clock, sensed by
an hvt pfet against a bias sink. At the three corners the slower RC at ss_cold was cancelled by the
larger hvt threshold, and the reset ended 1.18 to 1.27 ns after the edge. At the crossings the
passives move against the devices, and the cancellation turns into a sum: the reset ended 1.00 ns
after the edge at ss_rc_low and 1.82 ns at ff_rc_high (``phase`` bench at commit a58004d).

- At ss_rc_low the reset opened while the slow CSA was still settling, and the low MIM corner raised
  the CSA's gain. When ``test_en`` fell after 32 injections with ``vtest`` held, the frame that
  returned the far plate fired, and ``inject_exit`` counted 33 for 32.
- At ff_rc_high the reset and the clamp ended after the hit had started, the clamp took the hit's
  first part, and the hits fired 4.05 to 4.08 ns after their start, after the next edge.

The kit moves res_high_po by -15 % and +14 % and the 5 fF delay capacitor by -20 % and +24 %, so no
open-loop delay on these parts holds the 1.15 to 1.30 ns that the frame allows. The attempts before
the present one-shot are in the note on the reset width spread.

Fix
---

The sink's gate is now the state of a charge pump that locks the reset to a share of the clock
period. It steers two bias units (with a long trim device) into the gate while a replica of the
start gate is low, and two nfet units in series draw from it all the time, so the reset lasts about
0.21 of the period. The replica has ``csa_hold`` tied off, so the lock keeps running through a hold.
It settles to within 0.1 ns in eight frames from 0 V. The reset now ends 1.21, 1.26 and 1.18 ns
after the edge at tt, ss_cold and ff_hot, and 1.21 to 1.25 ns at the five crossings (``phase`` bench
at commit ecc9746). ``inject_exit`` counts 32 and 0 at ss_rc_low, ff_rc_high and the three corners.
The lock costs 7.5 uA, and the channel draws 440.3 uW at tt against 423.4 uW before (``power`` at
commit ecc9746).

Three points of the first plan of the lock failed in probes and were changed before it was
committed. nfet steering switches ran out of gate drive at ss_cold and left the loop locked 0.5 ns
long. A single long nfet for the down current moved its ratio to the up current by 6 % over the
corners. Steering from the ungated pulse, instead of a replica of the start gate, left 0.21 to
0.40 ns between the pumped window and the reset's end.

Hits at ff_rc_high
------------------

With the reset locked, the hit rows still miss at ff_rc_high (``hits`` at commit ecc9746): the lone
hit fires 3.72 ns after its start, 0.22 ns after the next edge, and the third burst hit 4.12 ns
after its start. The reset's release leaves the shaper 2.8 mV below rest at the hit's start,
decaying over about 1 ns, and the discriminator takes 1.9 to 2.1 ns from the threshold crossing,
against 1.35 ns at ff_hot. The dip is as deep with the clamp at 1.86 ns as at 1.30 ns, so it comes
from the CSA's release, not from the clamp's timing.

1. The lock as committed: lone hit 3.72 ns, burst up to 4.12 ns, the lone fire after the edge.
2. The lock's share cut so that the reset ends 0.08 ns earlier (1.17 ns at ff_rc_high, trim device
   5 um long): 3.71 to 4.09 ns, and at ss_cold a burst frame and an idle frame went wrong while
   ``reset_residue`` rose from 1.29 to 1.86 mV at tt. Left out.
3. The rst_b driver's resistor at 4 um and at 7 um instead of 5 um, to rebalance the release: 3.73
   to 3.97 ns and 3.75 to 4.29 ns, with the lone fire still after the edge in both, while
   ``frame_hygiene`` rose to 0.92 and 1.09 mV at tt. Left out.

The case stays listed as ``crossing_hits`` with the figures of attempt 1. Attempts 2 and 3 ran on
working copies, which are not kept.

Every figure in this note is from ``signoff sim signoff/crossings/crossings.toml BENCH --corner C``
on the schematic front end and phase generator with the discriminator core extracted. The probes
of the lock's first plan ran the phase bench, schematic, and a DC deck of the bias with the pump's
mirrors in plain ngspice with the kit's corner files, on working copies that are not kept.
