Power budget
============

The channel must stay under 360 uW at typical (1.8 V, 27 C) with a hit in every frame. The
``power`` bench (``signoff sim signoff/channel.toml power --corner tt``) averages both supplies
over 20 counting frames and prints each block's current from the channel currents of the devices
that have a terminal on vdda, so the channel keeps its single vdda pin and no probe source. The
phase generator is read as the remainder of vdda, and it also carries the small capacitive currents
of the other blocks into vdda.

Budget at typical
-----------------

Figures from the power bench at tt on the schematic, at commit e73a790 (run ``pwr-power-split``).

.. list-table::
   :header-rows: 1

   * - Block
     - Target
     - Measured
   * - CSA
     - 116 uA
     - 114.0 uA
   * - Discriminator
     - 45 to 50 uA
     - 67.0 uA
   * - Bias and baseline
     - 6 uA
     - 4.0 uA
   * - Phase generator (remainder)
     - 8 to 12 uA
     - 10.1 uA
   * - Logic (vddd)
     - 
     - 9.0 uA
   * - Channel
     - 360 uW
     - 367.3 uW (vdda 351.2 uW, vddd 16.1 uW)

The discriminator splits into A1 (27.6 uA), A2 (22.1 uA), the tail, reference and CMFB copies
(8.1 uA) and the decision chain (9.2 uA). The row needs 4.1 uA less on vdda to pass, and the
target asks for about 20 uA less in the discriminator.

Where the discriminator's current goes
--------------------------------------

In the counting state A2's output rests below the decision inverter's trip by the threshold times
the pre-amplifier's gain, about 0.19 V at tt. The first decision inverter then draws 6.1 uA with no
hit, and its current falls by about 40 % for every further 25 mV below the trip (disc_burst bench
at tt, schematic). At ff_hot the discriminator draws 118 uA before the hits on the same bench,
against 65 uA at tt.

The delay from the threshold crossing to the output is almost all the pre-amplifier's lag: on the
typed-in burst at tt, A2's output reaches the trip 1.3 to 1.6 ns after the shaper output crosses the
threshold, and the decision chain adds 0.24 ns. At ss_cold the third burst hit fires 3.995 ns after
its start (disc_burst, run ``pwr-burst-base-ss``), so no lag can be added there. This sets the
trade:

- A2's pole lies on that path, so A2's current cannot fall at constant gain without a slower output.
- A1's pole is set by its load resistors in the drawn core, so A1's current sets its gain only.
- Less gain moves A2's rest point towards the trip, and the decision inverter takes back what the
  amplifiers save.

The whole-channel ``hits`` bench was not used as the speed reference, because on the base commit it
already misses at tt: the lone-hit peak at the shaper is 5.26 mV against the 4.4 mV threshold
(run ``pwr-hits-base-tt``).

Attempts
--------

All figures are schematic, from ``signoff sim`` runs of the benches named, on working copies that
are not kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Runs
   * - A2 at 16 uA: pair, mirror and tail scaled by two thirds, gain resistor 150 kohm
     - third burst hit 4.45 ns at ss_cold; at 12 uA with 200 kohm the second and third hits do
       not fire within 5 ns
     - ``pwr-varA-burst-ss``, ``pwr-varB-burst-ss``
   * - A2's mirror shortened from 4/0.5 um to 2/0.25 um, gain resistor 125 kohm
     - third burst hit 3.995 ns at ss_cold, 3.425 ns at tt, 2.985 ns at ff_hot; az_loop 84 to
       88 deg, cmfb_loop 49 to 51 deg; discriminator 66.7 uA and channel 366.8 uW at tt
     - ``pwr-varE-burst-*``, ``pwr-att2-*``
   * - Tail bias and reference branches halved with half-width pfets
     - A1's outputs held at the tail, no hit fires
     - ``pwr-att3-burst-tt``

The first change is ``doc/failures/a2_current_speed.rst`` and the third
``doc/failures/bias_copies_half_width.rst``. The second keeps the speed but saves only 0.3 uA, so
it was not kept. The short mirror alone (100 kohm) brings the third burst hit at ss_cold to
3.915 ns, 80 ps of margin that a later change can spend.

Open
----

The discriminator stays at 67.0 uA and the power row at 367.3 uW. A 45 to 50 uA discriminator at
today's speed needs either A1 at a lower current with larger load resistors and smaller fixed
loads, which are inside the drawn core, or a first decision stage with a lower rest current whose
trip is still matched by the baseline replica in pcp_bias.
