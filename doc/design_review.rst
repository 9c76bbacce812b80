Design review
=============

We keep here every failing case found by reading the plan and by simulating the first cut, with
what was done about it and the run that shows it. Runs named ``signoff run`` are the full run of
``signoff/channel.toml`` that ``make check`` makes; the others are ``signoff sim
signoff/channel.toml BENCH --corner CORNER``. The figures of the first two tables are from the
first cut's schematic with wire-load estimates. Those of the later tables are from commit 3c7c140 or
later, where every bench that includes the discriminator simulates its core as extracted from the
drawing and the rest as schematic.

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
       ``az_start`` starts both inner plates at 0 V (see C3). ``startup_into_reset`` ramps both
       supplies, releases rst_n at 2.52 us and runs the hit pattern at ss_cold: the lone hit fires,
       the burst misses as in ``hits`` (rows ``startup_*``, pending).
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
     - The core is drawn (``layout/pcp_disc_core.py``) and every channel bench simulates its
       extraction.
     - ``signoff run signoff/disc_core.toml``: zero DRC errors, LVS match, ``core_offset`` within
       0.021 mV. The lone-hit peak at tt fell from 9.31 mV (schematic core) to 8.45 mV (extracted),
       see L1. The planted fault ``tests/faults/disc_core_route_under_cap.patch`` is caught by
       ``autozero_from_cold`` (3.4 to 3.8 mV against 0.02 to 0.58 mV).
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
     - ``hits_vth_raised`` at every corner (CI run at commit f5efaee): the lone hit fires after its
       frame at ss_cold, and 1 burst frame is wrong at tt and ss_cold (rows ``raised_vth_*``,
       pending). With the kit's mismatch in place of the raised threshold, samples lose lone and
       burst hits at ss_cold and test-mode injections at ff_hot (S5).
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
   * - S5
     - Mismatch samples lose hits at ss_cold, injections at ff_hot.
     - serious
     - None: three attempts failed (failure note on counting under mismatch).
     - CI at 5bdee70, extracted core: 7 and 4 of 16 samples (``mismatch_*``, pending).

Review of the first cut
-----------------------

Cases measured on the first cut and on the revision of the plan. The covering runs are
``signoff sim`` runs at commit 3c7c140 unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and what it shows
   * - F1
     - Each reset leaves 7 to 22 mV at the shaper over 1.0 to 5.0 ns of the next frame, and burst
       hits and injections start on it.
     - serious
     - None kept. Three recorded attempts with a shaper clamp and an output-side dummy
       (doc/frame_hygiene.rst) either made the reset loop diverge or fired the discriminator with
       the clamp's own release. The cause is the CSA's reset residue, returned at its output with a
       gain of (Cin + Cf)/Cf.
     - ``frame_hygiene`` (row ``frame_hygiene``) at every corner: 11.7, 15.8 and 13.5 mV at tt,
       ss_cold and ff_hot (pending). ``inject`` counts 2, 2 and 0 of 32.
   * - F2
     - Threshold over noise needs 21 % less noise power at ff_hot.
     - serious
     - Budget in ENC at ff_hot (doc/noise.rst). The set that reached 8.03 on ``.noise`` made the
       reset diverge in the channel and was withdrawn.
     - ``noise`` at every corner: 6.84, 7.54 and 6.46 at tt, ss_cold and ff_hot (pending).
   * - F3
     - The noise bench loaded the shaper with 25 fF.
     - moderate
     - The discriminator itself, in its counting state, is the load.
     - ``noise`` prints each device's share and the ENC; ``tests/test_noise_shares.py``.
   * - F4
     - The phase bench loaded the reset driver with a 0.84 um switch.
     - moderate
     - The CSA itself, on its own supply, is the load.
     - ``phase``: the reset ends 0.63, 0.92 and 0.46 ns after the edge at tt, ss_cold and ff_hot
       (0.60, 0.89 and 0.43 ns with the old load); ``reset_end_ss`` stays pending.
   * - F5
     - The discriminator draws more than its budget.
     - serious
     - The power bench prints every block's current from its own devices. Five recorded attempts
       (doc/power.rst) did not close the budget without losing speed or CMFB margin.
     - ``power`` at tt: 390.9 uW, discriminator 85.8 uA of which the decision chain 27.3 uA
       (pending).
   * - R10
     - A clamp to vb would pull the shaper node 0.85 V each frame.
     - serious
     - No clamp is in the product; the clamps tried returned to vssa.
     - ``frame_hygiene`` with the working copies of doc/frame_hygiene.rst, not kept.
   * - R11
     - A hygiene check at the hit's start alone misses a CSA that is still recovering.
     - serious
     - The row covers 1.0 to 5.0 ns in an idle frame after four kinds of frame.
     - ``frame_hygiene`` and ``tests/test_frame_hygiene.py`` (window edges, sign and worst pick).
   * - R12
     - A clamp closed from the clock edge loads the CSA during the reset.
     - serious
     - Confirmed: with the shaper capacitor clamped during the reset the loop diverged (attempt 2
       of doc/frame_hygiene.rst).
     - ``charge`` prints the pedestal after a 200 aC hit at every corner: +30.8, +2.3 and +16.6 aC
       at tt, ss_cold and ff_hot (row ``pedestal_after_large``, pending at tt).
   * - R13
     - The power plan did not close.
     - serious
     - Measured per block first (F5); no current was moved to the CSA.
     - ``power`` at tt, as F5.
   * - R14
     - Small noise cuts reach about 6 at ff_hot.
     - serious
     - Longer shaping needs the clean frame that F1 did not reach; three recorded attempts.
     - ``noise``, as F2.
   * - L1
     - The storage capacitor's plates load the shaper node: a floating plate's parasitic reaches
       inp through the 1 pF in series, and the lone-hit peak falls 9 %.
     - serious
     - Bottom plates turned to the inner side, which moved 7.5 fF off inp but not off the path
       (doc/failures/extracted_core_peak.rst). The threshold is set at half the extracted peak.
     - ``hits`` at tt on the extracted core: 8.45 mV, the third burst hit fires 4.14 ns after its
       start, so ``burst_hits``, ``hit_delay`` and ``idle_frames`` now miss at tt (pending).
   * - L2
     - The power bench named devices inside the core, which the extraction renames.
     - moderate
     - A1 is read at its tail, outside the core.
     - ``power`` at tt.
   * - L3
     - On the extracted core the CMFB loop has 41.3 to 44.5 deg at the three corners.
     - serious
     - The CMFB diode at 1.5 times the control pfets' width
       (doc/failures/cmfb_margin_extracted.rst); twice the width lost the auto-zero from cold.
     - ``cmfb_loop`` at every corner: 51.7 to 54.0 deg; ``offset`` fires in all 30 samples;
       ``az_start`` within 0.75 mV (CI run at commit 9e6e230).
   * - X1
     - The CMFB loop had 41 to 44.6 deg at the five crossings of the ranges, before L3's fix.
     - moderate
     - The fix of L3.
     - ``make crossings`` at commit ecc9746 (doc/crossings.rst): 49.5 to 55.2 deg.
   * - X2
     - The CSA's reset loop has 41.8 deg at ss_rc_low, and no crossover in the bench's sweep at
       ff_cold_high and ff_rc_high.
     - moderate
     - None yet; listed as ``crossing_csa_reset``.
     - ``make crossings`` at commit ecc9746: 52.1 deg at ss_rc_low, still no crossover at
       ff_cold_high and ff_rc_high.
   * - X3
     - The pedestal after a 200 aC hit reaches -92 aC at ff_hot_low.
     - moderate
     - None yet, as F1; listed as ``crossing_pedestal``.
     - ``make crossings`` at commit ecc9746: +32.0 aC at ss_rc_low and -23.9 aC at ff_rc_high.

The architecture did not change in that revision: the clamp and its phase were tried and not kept.

Review of the second revision, and of the clamped frame
-------------------------------------------------------

R15 to R19 are the cases found in the second revision of the plan. The clamped frame departs from
that revision in three points (an lvt reset switch, no output-side dummy, and the hit at 1.5 ns with
the reset to 1.28 ns at ss_cold); a fresh review of the changed plan, given only the specification
and the plan, found R20 to R22. The covering runs are ``signoff sim signoff/channel.toml BENCH
--corner C`` in the CI run at commit 279ed9a, schematic front end and phase generator with the
extracted discriminator core, unless a row says otherwise; the ``phase`` bench, which no row reads,
is from commit 7b7e9a4 with the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and what it shows
   * - R15
     - A clamp closed after the reset's release finds the shaper node 7 to 10 mV low and pushes 0.8
       times that through the shaper capacitor onto the CSA output, which returns it over about
       1.2 ns, into the counting window.
     - serious
     - The clamp closes with the reset at the clock edge and opens after it, from the same one-shot
       chain (``pcp_phase``), so the shaper capacitor charges from the diode-connected CSA.
     - ``frame_hygiene`` at every corner: the idle frames after a hit and after 200 aC are within
       1.5 mV of rest (11.7 to 15.9 mV on the first frame). ``burst_hits`` and ``inject_count`` met
       at every corner.
   * - R16
     - Six loaded tau_r do not fit before a 1.2 ns hit at ss_cold, and a shortened reset leaves
       residue that grows from frame to frame.
     - serious
     - The frame is one sum at ss_cold (note "Frame hygiene", section "The frame at ss_cold"). The
       reset ends at 1.27 ns there, the clamp at 1.39 ns, and the hit starts at 1.5 ns; the
       discriminator must give back about 0.2 ns at ss_cold.
     - ``phase`` at every corner: reset end 1.18, 1.27 and 1.19 ns, spread 7 %. Project row
       ``reset_residue``: 1.59, 1.07 and 0.54 mV against 1.2 mV, still missed at tt. ``hits`` at
       ss_cold: the third burst hit fires 3.48 ns after its start, 0.02 ns before the edge.
   * - R17
     - A common-source second stage with a current-source load is slower than the present A2, and a
       class-A stage slews the inner plate too slowly for the first auto-zero.
     - serious
     - Not taken in this revision; the discriminator's second stage is the next piece of work.
     - None yet; ``disc_burst_ss`` in the pending list.
   * - R18
     - The reset samples its noise on the CSA input in every frame, and ``.noise`` with the reset
       open cannot see it. The fresh review of the clamped frame works it out as sqrt(kT (Cin + Cf)),
       about 20 aC rms, passed to the shaper almost whole because the clamp opens 0.07 to 0.13 ns
       after the reset while the CSA needs about 1 ns to answer: about 0.86 mV rms at the shaper,
       so the threshold over this term alone is about 4.2.
     - serious
     - Not yet. The specification's row stays the ``.noise`` estimate it names; the reset's own
       line in the noise budget and in the model's noise trains is the noise work's.
     - None yet; listed as ``reset_noise`` in the pending list.
   * - R19
     - With an output-side dummy the idle frame reads 0.51 mV at tt but 1.37 and 1.01 mV at ss_cold
       and ff_hot; 0.5 mV allows about 6 aC of release charge on the input.
     - moderate
     - The input-side dummy trimmed on the idle frame at tt and ff_hot (0.98 um by 0.175 um, lvt).
       With the clamp held past the release, an output-side dummy made the idle frame worse (+2.4
       to +5 mV at tt), so it was left out (note "Frame hygiene", attempts 1 to 3).
     - ``frame_hygiene`` after an idle frame: +0.53, -1.35 and -0.67 mV; ``charge``: idle pedestal
       +11.8, +25.2 and +8.3 aC. Still missed; ``frame_hygiene`` and ``pedestal_idle`` in the
       pending list.
   * - R20
     - The clamp opens 0.06 to 0.12 ns after the reset, so whatever the release leaves on the CSA
       input reaches the shaper almost whole (R18 and R21 are two such charges).
     - serious
     - None in this revision: a clamp held until the CSA has answered the release would cover the
       hit's phase. The review suggests settling the release faster before the clamp opens.
     - The idle-frame figures of ``frame_hygiene`` above; a test step of 20 aC on the input at the
       release is not yet run.
   * - R21
     - Mismatch of the reset switch and its dummy gives each channel a fixed release charge of
       12 to 21 aC sigma, 0.5 to 0.9 mV sigma at the shaper, which the auto-zero cannot store
       because it holds the shaper at vssa. At +1.5 sigma an idle channel fires; at -3 sigma the
       hit's crossing comes 0.4 to 0.9 ns later.
     - moderate
     - None yet. A switch and dummy pair at half width lost more hits at ss_cold with mismatch
       than the present pair (failure note on counting under mismatch).
     - No run of the release charge alone; listed as ``pedestal_mismatch``. With the kit's
       mismatch, samples lose lone and burst hits at ss_cold and test-mode injections at ff_hot
       (S5).
   * - R22
     - The one-shot's delay node does not settle within a frame, so a 4 ns frame shortens the reset
       by about 0.12 ns and the clamp's next edge comes before the hit's fire.
     - minor
     - None; the 4 ns frame is the stretch row.
     - ``hits_4ns`` at tt: 4 wrong frames (``frame_4ns``, a stretch row that gates nothing).

The review found sound: the injected charge, the reset width's spread (3.8 % from the plan's
figures), the clamp's timing against the hit at ss_cold (0.3 ns of overlap would cost about 1 % of
the signal), the phase generator's start-up (the delay node converges within two frames, inside
the held frames), the leakage of the switches, the clamp's own mismatch (0.07 mV), the logic's
sequences with ``hit`` held across an edge, and the power arithmetic (431 uW, 39.4 uA over).

Review of the reset width lock
------------------------------

At the crossings of the specification's ranges the open-loop one-shot ended the reset 1.00 to
1.82 ns after the edge (X4). The reset width is now locked to the clock period by a charge pump on
the one-shot's sink. A fresh review of that change, given only the specification and the changed
plan, found W1 to W7 by hand calculation, a Python model of the loop and ngspice probes of its own
circuits. The covering runs are ``signoff sim signoff/crossings/crossings.toml BENCH --corner C`` at
commit ecc9746, schematic with the extracted discriminator core, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and what it shows
   * - X4
     - At the crossings the reset ended 1.00 ns (ss_rc_low, test mode exit counted 33) and 1.82 ns
       after the edge (ff_rc_high, after the hit).
     - moderate
     - Width locked to the clock period.
     - ``inject_exit`` met; ``hits`` missed at ff_rc_high.
   * - W1
     - nfet steering switches whose source sits at the sink's gate have about 0.2 V of drive at
       ss_cold, so the up current falls to half and the loop locks the reset about 1 ns long.
     - serious
     - lvt pfet steering switches, so the pump node stays near 1 V and the up mirror saturated.
     - ``phase`` at ss_cold: the reset ends 1.26 ns after the edge.
   * - W2
     - Charge left on the pump node at each switch-over moves the lock point by -1.6 ns/V of the
       gate's level, the same way as the open-loop error.
     - serious
     - The unused current goes to a diode near the gate's level, and a replica of the start gate
       drives both switches through two inverters, so the pumped window ends with the reset.
     - ``phase`` at the three corners and five crossings: the reset ends 1.18 to 1.26 ns after the
       edge.
   * - W3
     - A long nfet for the down current moves its ratio to the up current by 6.5 % either way over
       the corners.
     - serious
     - Two bias-unit nfets in series: 0.2255 to 0.2294 of the up current over all eight corners and
       crossings (DC probe of the bias with the pump's mirrors).
     - ``phase`` as for W2.
   * - W4
     - The ratio, the pump node and the reset's open-loop tail add to a 208 ps spread, against a
       150 ps window.
     - serious
     - W1 to W3.
     - ``phase`` as for W2: 80 ps over the eight.
   * - W5
     - From the sink's gate high, only the down current moves it, about 23 mV a frame at ss_cold,
       so the lock takes hundreds of nanoseconds.
     - moderate
     - None beyond the datasheet's condition: ``rst_n`` low for 200 ns after the bias has settled.
       At power-up the gate starts from 0 V, and the lock settles in about eight frames.
     - ``phase``: 1.19 to 1.35 ns at the eighth frame from 0 V. A probe starting from the gate at
       vdda read 0.70 and 1.12 ns at the eighth and thirteenth frames at ss_cold; it was not run
       longer.
   * - W6
     - A gap in the clock lets the down current pull the gate low, so the first frames after it
       have long resets.
     - moderate
     - ``clk`` must run continuously; the port table says so. After a stop the channel needs a new
       ``rst_n`` sequence, and the lock settles as at power-up.
     - Not run.
   * - W7
     - The lock draws about 4 uA more, and the reset is a share of the period, so a 4 ns frame
       shortens it.
     - minor
     - None: 7.5 uA more in the phase generator, listed with ``power``; the 5 ns frame is the
       specification's.
     - ``power`` at tt: 440.3 uW, phase generator 22.9 uA. ``hits_4ns`` at tt: 4 wrong frames, as
       before.
