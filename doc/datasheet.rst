pollcountpixel datasheet
========================

pollcountpixel is a counting pixel channel in SKY130 at 1.8 V for the backscattered-electron
detector of a scanning electron microscope. It counts single hits of 160 aC from a PIN diode in
frames of 5 ns. A charge-sensitive amplifier (CSA) integrates the hit and is reset at the start of
every frame, a CR shaper turns its step into a pulse, and a continuous-time discriminator with
offset storage compares the pulse with the threshold ``vth``. Its output ``hit`` clocks a 12-bit
ripple counter in the controller. In test mode a 3 fF capacitor at the CSA input steps the test
voltage ``vtest`` once a frame, so a wafer tester can count injections without a diode.

Status: the channel is not signed off. The rows that are missed are listed in the electrical
table below and in ``signoff/pending``, with the attempts in the design notes.

Block diagram
-------------

::

   diode    +--------+     +--------+     +------------------------------+     +--------------+
   ------->-| CSA    |---->| shaper |---->| disc: IOS caps, A1+CMFB, A2, |---->| pcp_ctrl     |--> count[11:0]
            | Cf,rst |     | CR     |     |       decision inverters     | hit | ripple count |
            +--------+     +--------+     +------------------------------+     +--------------+
     inject --^  ^ rst                          ^ vth  ^ az phases, vb             ^ clk rst_n test_en az_req
     (Cinj)      |                              |      |
            +---------------------------------------------------------------+
            | pcp_phase: reset pulse, injection edge, switch drivers        |
            | pcp_bias: constant-gm reference with start-up, baseline vb    |
            +---------------------------------------------------------------+

The discriminator core (both 1 pF storage capacitors with their switches, and A1's input pair with
its cascodes and loads) is drawn and extracted. The rest of the analog channel is a schematic
with estimated wire loads, and the controller is a netlist of sky130_fd_sc_hd cells synthesised
from ``rtl/pcp_ctrl.sv``.

.. image:: pcp_disc_core.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - CSA input, to the PIN diode
   * - clk
     - input
     - 200 MHz frame clock, vddd levels, running continuously
   * - rst_n
     - input
     - reset, low until the bias has settled and for at least 200 ns after
   * - test_en
     - input
     - test mode, one injection a frame
   * - az_req
     - input
     - refresh request, one clock cycle high, at least every 20 us
   * - vth
     - input
     - threshold above the baseline, referred to vssa
   * - vtest
     - input
     - injection step
   * - count_0 to count_11
     - output
     - hit count
   * - hit
     - output
     - discriminator output
   * - vdda, vssa
     - supply
     - analog 1.8 V
   * - vddd, vssd
     - supply
     - digital 1.8 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supplies vdda, vddd
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 70 C
   * - Frame clock
     - 200 MHz, 50 % duty, edges of 100 ps, running continuously
   * - Hit start
     - 1.5 ns after the rising edge of ``clk``, the time at which the hit rows are met
   * - Threshold vth
     - 3.8 mV, half the lone-hit peak at typical
   * - Test voltage vtest
     - 53 mV for 160 aC
   * - Diode
     - 50 fF, hits of 89 nA for 1.8 ns (160 aC)
   * - Bias start-up
     - within 4.7 us of a supply ramp of 100 us (``bias_startup`` in the CI run at f5efaee,
       schematic)

The corners of every figure are tt (1.8 V, 27 C), ss_cold (slow devices, 1.71 V, 0 C, resistors and
capacitors high) and ff_hot (fast devices, 1.89 V, 70 C, resistors and capacitors low).

Timing
------

Times are from the rising edge of ``clk``.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - CSA reset and shaper clamp close
     - 0.12 ns after the edge at tt, 0.10 ns at ff_hot and 0.17 ns at ss_cold (``phase`` bench at
       commit ecc9746, schematic, with the CSA, shaper, discriminator and injector as loads)
   * - CSA reset opens
     - 1.21 ns at tt, 1.18 ns at ff_hot and 1.26 ns at ss_cold (the same run), about 0.21 of the
       clock period, to which the phase generator locks it
   * - Shaper clamp opens
     - 1.29 ns at tt, 1.24 ns at ff_hot and 1.38 ns at ss_cold (the same run)
   * - Injection edge
     - 1.64 ns at tt, 1.47 ns at ff_hot and 1.91 ns at ss_cold, in test mode (the same run)
   * - Hit start, as the benches place it
     - 1.5 ns, the time at which the hit rows are met. A hit that starts while the clamp is closed
       loses the part of its charge that arrives before the clamp opens, and one that starts late
       is drained by the next reset. A hit that starts 3 ns after the edge is not counted at tt and
       ss_cold, and one that starts 0.5 ns after it fires later than 4 ns after its start at
       ss_cold (4.26 to 4.47 ns; ``hits`` with the hit moved, commit ecc9746, extracted)
   * - ``hit`` rises
     - 2.99 ns after a lone hit's start at tt, 2.76 ns at ff_hot and 3.32 ns at ss_cold (``hits``
       in the CI run at f5efaee, extracted)

After ``rst_n`` rises, and on each ``az_req`` seen while counting, the controller runs the
auto-zero sequence. Counting stops a frame before any switch moves, and the CSA is held in reset
throughout, so a hit cannot corrupt the stored offset. Counting stops for the 8 frames of the
sequence, 0.39 % of the nominal refresh period of 10.24 us.

.. list-table::
   :header-rows: 1

   * - Frame of sequence
     - Counting
     - csa_hold
     - az_fb (inner plates)
     - az_ref (outer plates)
   * - 0
     - no
     - 1
     - 0
     - 0
   * - 1 to 4
     - no
     - 1
     - 1
     - 1
   * - 5
     - no
     - 1
     - 0
     - 1
   * - 6
     - no
     - 1
     - 0
     - 0
   * - 7
     - no
     - 0
     - 0
     - 0
   * - 8 on
     - yes
     - 0
     - 0
     - 0

In test mode (``test_en`` high while counting) the phase generator steps the injection capacitor's
far plate down by ``vtest`` once in every frame, after the shaper clamp opens, and the next reset
returns it. The counter then counts one injection a frame. ``test_en`` is taken at a clock edge, so
the first injection comes in the frame after it rises.

Electrical characteristics
--------------------------

The table is generated by ``make datasheet`` (``doc/datasheet.py table``) from the values of the
sign-off run that CI made at commit f5efaee, the run that ``README.md`` names. Minimum, typical and maximum are over the three corners, and
the limits are the specification's. The source says how each figure was simulated: extracted
marks a bench with the discriminator core extracted from its drawing and the rest schematic,
schematic a bench of the front end alone (the noise bench loads it with the discriminator whose
core is extracted), model the channel model, and logic the controller in Icarus or the OpenROAD
flow.

.. include:: datasheet_table.rst

From the channel model (the note "Channel model", ``make trains``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Minimum detected charge, lone hit at the bench phase
     - 97.2 aC
     - 142.2 aC
     - 76.6 aC
     - extracted (model bench's bisection)
   * - The same, on the model
     - 97.9 aC
     - 141.8 aC
     - 81.3 aC
     - model
   * - Counts per hit at 1 % occupancy, bench phase
     - 0.993
     - 0.990
     - 0.983
     - model
   * - Counts per hit at 1 % occupancy, random phase
     - 0.677
     - 0.461
     - 0.721
     - model
   * - Counts per hit at 10 % occupancy, bench phase
     - 0.915
     - 0.862
     - 0.863
     - model
   * - Noise counts with no hits
     - below 600 /s
     - below 600 /s
     - below 600 /s
     - model, 0 counts in 5 ms

These come from ``make trains`` at commit 565433d, on the first frame (reset to about 0.6 ns, hit at
1.0 ns, no shaper clamp), and have not been run again on the clamped frame. A hit that starts late
in a frame is drained by the next reset before it fires, which is why the random-phase efficiency is
low. The model's noise does not yet carry the reset's own sampled noise (design review, R18), so
the noise count rate is short of the channel's.

Curves
------

The plots come from ``make datasheet`` at commit 97505e4, on the first frame (reset to about
0.6 ns, hit at 1.0 ns, no shaper clamp), and have not been drawn again on the clamped frame; the
figures below describe them as drawn. ``make datasheet`` runs each bench named below into
``build/datasheet``.

.. image:: datasheet_hits.png

Shaper output and ``hit`` for the lone hit and the three-hit burst at the three corners, on
transistors with the extracted discriminator core (``signoff sim signoff/channel.toml hits
--corner C``, run by ``make datasheet``). The lone hit peaks at 8.45 mV at tt, 7.99 mV at ss_cold
and 8.57 mV at ff_hot. The reset at every frame edge moves the shaper output by -18 to +12 mV,
more than the hit itself, and later hits of the burst start on the undershoot
(the note "Frame hygiene").

.. image:: datasheet_delay.png

Delay from a lone hit's start to ``hit`` against its charge at tt: transistors with the extracted
core (``benches/model_lone.sp``) and the channel model fitted at tt with its noise off. The
transistors take 3.90 ns at 100 aC, 3.11 ns at 160 aC and 2.54 ns at 300 aC, and the model runs
0.02 to 0.09 ns early. Below 97 aC the hit fires after the frame ends or not at all.

.. image:: datasheet_noise.png

Noise density at the shaper output at the three corners, from ``.noise`` with the reset held open
(``noise`` bench, schematic front end with the discriminator as its load). It is 32 nV/rtHz at
100 MHz at tt. The rms from 1 MHz to 10 GHz is 0.614 mV at tt, 0.557 mV at ss_cold and 0.650 mV
at ff_hot.

.. image:: datasheet_offset.png

Residual input offset after auto-zero over 30 mismatch samples at tt, extracted core
(``signoff sim signoff/channel.toml offset --corner tt --samples 30``): mean -0.024 mV, sigma
0.312 mV, every sample within -0.60 to +1.00 mV.
