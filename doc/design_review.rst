Design review
=============

We keep here every failing case found by reading the plan and by simulating the first cut, with
what was done about it and the run that shows it. Runs named ``signoff run`` are the full run of
``signoff/channel.toml`` that ``make check`` makes; the others are ``signoff sim
signoff/channel.toml BENCH --corner CORNER``. Every figure is from the schematic with wire-load
estimates.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and what it shows
   * - R1
     - Threshold over noise near 4.5 at tt with a 400 MHz CSA pole and a CR shaper.
     - serious
     - CR-RC shaping with both time constants near 1.5 ns, the shaper capacitor band-limiting the
       CSA, CSA at 100 uA, shaper node loaded by the discriminator input.
     - ``noise`` at every corner (``signoff run``). Still open: 5.94 at tt, 6.60 at ss_cold, 5.55
       at ff_hot against 7. The lone-hit peak is 8.8 mV at tt (``hits``).
   * - R2
     - The reset switch's release puts charge of the hit's sign on the CSA input every frame.
     - serious
     - Half-size dummy on the input side, 17 % long so the residue has the non-firing sign, driven
       by its own fast complement.
     - ``charge`` prints the pedestal: -4.9 aC at tt, -15.7 aC at ss_cold and +41.9 aC at ff_hot,
       where it has the firing sign and exceeds the plan's 20 aC (pending). ``idle_frames`` is met
       and ``inject_none`` is 0 at every corner (``signoff run``). The planted fault
       ``tests/faults/csa_dummy_removed.patch`` makes ``train_count_tt`` fail.
   * - R3
     - Burst hits start on the reset undershoot with 2 to 3 mV of overdrive, and a slow
       discriminator misses them.
     - serious
     - A1 at 28 uA with a pole near 450 MHz, minimum-length decision inverter four times the
       minimum width, vb from its replica.
     - ``hits`` at every corner (``signoff run``) and ``disc_burst`` with the typed-in ss burst
       (``signoff sim``, no row). Open at ss_cold: the second and third
       burst hits are not fired in the channel, and the third burst hit of ``disc_burst`` takes
       4.0 ns at ss_cold against the plan's 3.5 ns (2.9 and 3.5 ns at tt). The lone hit fires
       2.88 ns after its start at tt in ``hits`` against the plan's 2 ns (both pending).
   * - R4
     - A reset pulse up to 1.2 ns at ss overlaps the hit, and an injection at a fixed time falls
       inside it.
     - serious
     - Bias-referenced one-shot, injection edge taken from the reset's fall.
     - ``phase`` at each corner (``signoff sim``; no row uses it, so ``signoff run`` skips it):
       the reset ends 0.60, 0.89 and 0.43 ns after the clock edge at tt,
       ss_cold and ff_hot, and the injection follows it by 0.16, 0.23 and 0.11 ns. The reset
       still ends before the hit starts, but later than the plan's 0.7 ns at ss (pending).
   * - R5
     - The non-inverting storage capacitor settles through the shaper resistor only.
     - serious
     - The shaper output is tied to vssa during auto-zero through its own switch, released a frame
       after the inner plates; rst_n is released after the bias settles.
     - ``offset`` at every corner, 30 samples (``signoff run``): within 1.11 mV at three sigma.
       ``az_start`` starts both inner plates at 0 V (see C3). The startup bench does not yet run
       on into the rst_n release and a hit pattern at ss (pending).
   * - R6
     - The logic was priced at clock-pin energy only.
     - serious
     - External az_req, Q_N-fed toggle flops, clock-gated sequencer.
     - ``power`` at tt: vddd 29 uW with a hit every frame. The total, 393 uW, is still open
       because the discriminator draws 65 uA.
   * - R7
     - A hit late in the last counting frame could pass an extra edge into the counter at a
       refresh.
     - moderate
     - Counting stops a frame before any auto-zero switch moves, and hit is held low while a phase
       is asserted.
     - ``train`` sends az_req after a hit in the last counting frame and hits right after the
       sequence: 20 counted of 20 at tt (``signoff run``).
   * - R8
     - Rows held on the extracted discriminator pass on its schematic.
     - moderate
     - The pending list carries ``disc_schematic`` until the core is drawn.
     - Not built: the layout and its planted fault.
   * - R9
     - The auto-zero loop had about 22 deg of phase margin.
     - moderate
     - The 1 pF plate is the dominant pole and A1's pole sits well above the crossover.
     - ``az_loop`` at every corner: 82 to 84 deg.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and what it shows
   * - C1
     - A supply change after auto-zero moves vb, and with the shaper returned to vb the baseline
       would move against a threshold stored on vssa.
     - serious
     - The shaper resistor and its auto-zero tie return to vssa, as the inverting plate's outer
       side does. vb reaches the inner plates only.
     - ``hits_vdd_up`` and ``hits_vdd_down`` step vdda by 10 mV right after the auto-zero: the
       lone hit fires once, the burst frames fire once and the idle frames never fire at tt
       (rows ``vdd_up_*`` and ``vdd_down_*``).
   * - C2
     - Permitted offset and drift use up the overdrive of a burst hit.
     - serious
     - None yet. The threshold in ``hits_vth_raised`` is raised by the worst measured three-sigma
       offset (1.11 mV at ff_hot) plus the drift (under 0.06 mV).
     - ``hits_vth_raised`` at every corner. The case holds: 1 wrong burst frame at tt and ff_hot,
       3 at ss_cold, worst fired delay 4.48 ns at tt (rows ``raised_vth_*``, pending).
   * - C3
     - The first auto-zero after power-up is too short to charge the storage plates from 0 V.
     - serious
     - The controller holds csa_hold, az_fb and az_ref while rst_n is low, and rst_n must stay low
       at least 200 ns after the bias settles.
     - ``az_start`` starts both inner plates at 0 V and follows the fixed sequence: trip point
       within 0.53 mV at every corner (row ``autozero_from_cold``). A working copy of the bench, not kept, with
       only the 20 ns of the plan's sequence never fired on the ramp at tt (``signoff sim``,
       schematic), so the case held for the plan.
       ``rtl_reset`` checks that no output is unknown during reset.

Found while simulating
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and what it shows
   * - S1
     - The minimum-size decision inverter's mismatch against its replica gave 4.6 mV of residual
       offset at three sigma.
     - serious
     - Four times the minimum width.
     - ``offset`` at every corner: within 1.11 mV.
   * - S2
     - The wider replica drew 49 uA at its trip.
     - serious
     - The replica is powered only during the feedback phase, through switches copied in the
       decision inverter.
     - ``power`` at tt fell from 471 uW to 393 uW.
   * - S3
     - With A1 doubled, one mismatch sample settled with A1's outputs on its tail and the auto-zero
       loop open.
     - serious
     - More CMFB range (two-unit CMFB tail), with the loop kept near 50 deg.
     - ``offset`` fires in all 30 samples at every corner; ``cmfb_loop`` 50 to 52 deg.
   * - S4
     - In test mode every injection after the first rides on the previous reset's undershoot, so
       most are missed.
     - serious
     - None yet. A shaper baseline restorer was tried and removed
       (``doc/failures/baseline_restorer.rst``).
     - ``inject``: 3 of 32 at tt (pending).
