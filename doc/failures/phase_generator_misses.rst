Phase generator misses
======================

The first cut of the phase generator for the new frame ends the reset within 7.1 % over the three
corners, but misses its current budget and, at ss_cold, the clamp gap and the complement skews.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Target
   * - reset_end_ns
     - 1.199
     - 1.284
     - 1.210
     - 1.10 to 1.25, spread under 10 %
   * - clamp_gap_ns
     - 0.093
     - 0.129
     - 0.068
     - 0.05 to 0.10
   * - rst_b_skew_ps
     - 20
     - 35
     - 10
     - within about 30
   * - clamp_b_skew_ps
     - 24
     - 35
     - 16
     - within about 30
   * - clamp_fall_ps
     - 131
     - 151
     - 118
     - 150 to 250 at tt
   * - power_uw
     - 40.9
     - 35.4
     - 50.1
     - 18 (10 uA) at tt

Figures from ``signoff sim signoff/channel.toml phase --corner C`` on the schematic of the phase
generator and front end, with the discriminator core extracted.

Current
-------

The phase generator draws 22.7 uA at tt against 10 uA. The gates it drives take about 29 fC a
frame (rst 6.9 fC, rst_b 7.0 fC, clamp 5.5 fC, clamp_b 4.5 fC, inj and inj_b about 2.8 fC each),
close to 6 uA at 200 MHz before any internal node is counted. The rest goes to the sense node and
its precharge, the start node with four driver gates, the tap, the wide pull-ups of the
complements, the sink's current while the delay runs, and the crowbar current of the injection
gates on the slow clamp edges. Each of these is 1 to 2.5 uA. The budget cannot be met with the
clamp and its dummy added unless the logic between the sense node and the drivers is cut to a
node or two.

Clamp gap and skews
-------------------

The clamp's pull-down waits for rst_b to pass the threshold of an lvt nfet, which keeps the order
but adds the nfet's corner trend to the gap. At ss_cold the gap is 0.129 ns and both complements
cross half supply about 35 ps after their true gates, because the tap inverter that drives them is
slowest there.
