Noise budget
============

The threshold is half the lone-hit peak at typical, so the noise row is a ratio of two front-end
figures: the rms noise at the shaper output and the peak that one 160 aC hit gives there. We keep
the budget in equivalent noise charge (ENC), the rms noise divided by the peak and scaled to
160 aC, because every source then reads in the unit of the threshold (80 aC at typical).

The figures come from the ``noise`` bench (``signoff sim signoff/channel.toml noise --corner C``,
schematic). It loads the shaper with the discriminator in its counting state, integrates
``.noise`` from 1 MHz to 10 GHz, prints each device's share of the noise power, and scales the
noise to charge with the peak of a lone hit in a clean frame of the same front end. ngspice has no
periodic noise analysis, so every figure here is an estimate from ``.noise`` with the reset held
open.

Present figures
---------------

The front end is the first cut's: CSA at 100 uA with a 50 fF band limit, shaper 110 fF with
14 kohm. The threshold is 4.2 mV, half the typical lone-hit peak with the extracted discriminator
core (``hits`` at tt, 8.45 mV). Noise bench at commit 3c7c140, schematic, with the extracted core's
parent as the load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise
     - Threshold over noise
     - Clean-frame peak
     - ENC
   * - tt
     - 0.614 mV
     - 6.84
     - 7.80 mV
     - 12.6 aC
   * - ss_cold
     - 0.557 mV
     - 7.54
     - 7.40 mV
     - 12.0 aC
   * - ff_hot
     - 0.650 mV
     - 6.46
     - 7.40 mV
     - 14.1 aC

The row needs 7 at every corner and misses at tt and ff_hot. At ff_hot the noise power is 64 % input
device (15 % of it 1/f), 15 % load pfet, 9.6 % shaper resistor and 3.1 % pfet cascode. The
first cut's CI run read 5.55 at ff_hot (0.79 mV against a 4.4 mV threshold) with a 25 fF capacitor
as the bench's load. The rise to 6.46 came with the discriminator, and then its extracted core, as
the load; the change was not split by cause.

Attempts on the row
-------------------

The budget was kept in ENC at ff_hot, where the feedback capacitor is smallest and the temperature
highest. Threshold over noise of 7.5 there needs an ENC near 11 aC against 15 aC for the first
cut. Each attempt was judged by the noise bench at the three corners, with the threshold taken as
half the clean-frame peak at typical, and then by the channel benches. All were ``signoff sim`` runs
of working copies that are not kept, with the discriminator core as schematic.

#. Cascode gate capacitor 400 fF, band limit 220 fF, the load pfet at 0.4 V of overdrive (2/4 um
   fingers) with a wider pfet cascode: 7.16 at ff_hot on ``.noise``, with the peak down from 8.3 to
   6.2 mV.
#. Shaper capacitor 220 fF with the resistor kept at 14 kohm (tau_s near 3 ns), band limit 160 fF,
   CSA at 116 uA: 8.03 at ff_hot, 8.70 at tt and 9.74 at ss_cold on ``.noise``, with a 9.5 mV
   peak. In the channel the reset no longer settled and the CSA's residue grew from frame to frame
   (doc/failures/reset_loop_divergence.rst), so the lone hit did not fire at tt.
#. The same with the band limit back at 50 fF: 6.75 at ff_hot (0.845 mV against half an 11.4 mV
   peak), the reset converged, but the first frame after auto-zero moved the shaper output by
   8.7 mV and fired the discriminator, the power rose to 367 uW before the hits were counted, and
   the pedestal of the shaper's longer tail was +87 aC at tt.

A fourth trial kept the first cut's CSA and moved only the shaper to 220 fF with 7 kohm (tau_s near
1.5 ns): the clean-frame peak fell to 7.46 mV at tt and the ratio to about 5.3 at ff_hot.

None was kept: the second and third need a frame that the reset leaves clean
(doc/frame_hygiene.rst). The row stays on the pending list with 6.46 at ff_hot.

.noise holds the reset open, so the reset's kT/C, sampled on the CSA input and returned at its
output with a gain of about 17, is not in these figures.
