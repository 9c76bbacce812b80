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

Figures from the power bench at tt with the first cut's CSA and the extracted discriminator core, at
commit 3c7c140 (``signoff sim signoff/channel.toml power --corner tt``).

.. list-table::
   :header-rows: 1

   * - Block
     - Target
     - Measured
   * - CSA
     - 100 uA
     - 100.9 uA
   * - Discriminator
     - 45 to 50 uA
     - 85.8 uA
   * - Bias and baseline
     - 6 uA
     - 4.0 uA
   * - Phase generator (remainder)
     - 8 uA
     - 10.6 uA
   * - Logic (vddd)
     - 25 uA
     - 15.8 uA
   * - Channel
     - 360 uW
     - 390.9 uW (vdda 362.4 uW, vddd 28.5 uW)

The discriminator splits into A1 (27.4 uA, read at its tail because its loads are in the drawn
core), A2 (22.9 uA), the tail, reference and CMFB copies (8.2 uA) and the decision chain
(27.3 uA). The row needs 17 uA less on vdda.

An earlier split of the same bench (run ``pwr-power-split``, commit e73a790) read 67.0 uA for the
discriminator and 9.0 uA of logic, with the CSA at 114 uA. On that front end the lone hit did not
reach the threshold, so nothing fired: the decision chain drew 9.2 uA at rest. With a hit in every
frame the first decision inverter crosses its trip twice a frame and draws 27 uA, which is where the
plan's 40 uA for the whole discriminator is lost.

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

The typed-in ``disc_burst`` bench was the speed reference for the first three attempts, because the
whole-channel ``hits`` bench missed at tt on their base commit (lone-hit peak 5.26 mV against a
4.4 mV threshold, run ``pwr-hits-base-tt``).

Attempts
--------

All figures are from ``signoff sim`` runs of the benches named, on working copies that are not kept.
The first three rows are schematic throughout (commit e73a790); the last two simulate the
discriminator core as extracted (commit 3c7c140).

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
   * - First decision inverter and its replica at 0.84/1.68 um, 0.3 um long (same area)
     - decision chain 4.0 uA, channel 324 uW, but the typed-in lone hit at ss_cold fires at
       4.35 ns and the second burst hit is missed
     - ``power`` at tt, ``disc_burst`` at ss_cold
   * - A2 at 36 uA (tail 1.5 times), for speed rather than power
     - on the extracted core the tt burst is met (worst delay 3.94 ns) but ss_cold still misses two
       burst frames, the discriminator draws 97 uA (A2 34.2 uA), and the CMFB loop falls to
       41.2 deg at tt
     - ``hits`` at tt, ss_cold and ff_hot, ``power`` and ``cmfb_loop`` at tt

The first change is ``doc/failures/a2_current_speed.rst``, the third
``doc/failures/bias_copies_half_width.rst`` and the fourth
``doc/failures/decision_inverter_quarter.rst``. The second keeps the speed but saves only 0.3 uA. The
fifth buys the typical corner at 20 uW more but breaks the CMFB row, and the burst row stays open at
ss_cold, so it was not kept either. The short mirror alone (100 kohm) brings the third burst hit at ss_cold to 3.915 ns,
80 ps of margin that a later change can spend.

Open
----

The discriminator stays at 85.8 uA and the power row at 390.9 uW after five recorded attempts. A 45 to 50 uA discriminator at
today's speed needs either A1 at a lower current with larger load resistors and smaller fixed
loads, which are inside the drawn core, or a first decision stage with a lower rest current whose
trip is still matched by the baseline replica in pcp_bias.

The clamped frame
-----------------

The clamped frame's phase generator makes the reset, the clamp and the injection edge from one
one-shot, and the clamp's driver and its complement are new loads. In the CI run at commit 279ed9a
the ``power`` bench reads 423.4 uW at tt: the CSA 100.7 uA, the discriminator 99.0 uA (A1
27.4 uA, its copies 8.1 uA, A2 22.8 uA, the decision chain 40.7 uA), the phase generator 15.4 uA,
the bias 4.0 uA and the logic 16.1 uA on vddd. The decision chain draws 14 uA more than on the
first frame (40.7 against 27.3 uA); its cause has not been measured yet.

The first cut of the phase generator drew 18.5 uA. Minimum drivers and complements, the hold device
moved next to the supply and a clamp complement that waits on the reset's pull-down brought it to
15.4 uA; the failure notes on the sink's order, a smaller sense current and the driver edges keep
the attempts that broke the timing. About 6 uA is the charge of the switch gates themselves and
3.8 uA the precharge of the sense node's sink, so the 10 uA budget needs a different sense stage.

The reset width's lock
----------------------

The phase generator now locks the reset's width to the clock period with a charge pump on the
one-shot's sink (failure note "Reset width at the crossings"). In the CI run at commit f5efaee the
``power`` bench reads 440.3 uW at tt: the CSA 101.8 uA, the discriminator 99.7 uA (the decision
chain 40.8 uA), the phase generator 22.9 uA, the bias 4.0 uA and the logic 16.2 uA on vddd. The lock
adds 7.5 uA to the phase generator. Its pump steers about 4.3 uA at all times, into the sink's gate
or into the dump diode (a probe of the phase bench at tt, schematic), and the start replica with its two
inverters takes most of the rest. Halving the pump's current and capacitor saved about 2 uA in the
phase bench (schematic) but left the lock slower and its spread wider, so it was not kept.