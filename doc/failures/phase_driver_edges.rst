Reset and clamp driver edges with smaller devices
=================================================

Narrowing the phase generator's drivers changes the edges that the CSA and the shaper see, and three
of the changes we tried had to be undone or retuned.

- **lvt wait for clamp_b.** clamp_b rose 50 to 70 ps after clamp fell (tt, ss_cold) with its
  pull-up waiting for rst through a 0.63 um pfet. An lvt pfet would open earlier, but the kit's lvt
  pfet is at least 0.35 um long, and as a 0.84 um device it loaded rst so much that rst fell in
  298 ps at tt and 280 ps at ss_cold, and the reset started 0.251 ns after the edge at ss_cold.
  clamp_b now waits for rst_pull, which falls as soon as the reset's pull-down turns on, and its
  resistor sets the crossing.
- **Minimum reset pull-up.** With a 0.42 um pull-up on rst, the reset started 0.155 ns after the
  edge at tt, but the residue after a large hit (``frame_hygiene``, reset_drift_mv) rose to 2.23,
  3.13 and 0.68 mV at tt, ss_cold and ff_hot, from 1.91, 1.77 and 0.63 mV. With 0.63 um it is 1.58,
  1.06 and 0.53 mV.
- **Fast rst_b.** A 1 um resistor on the rst_b pull-up made rst_b cross half supply within 21 ps
  of rst, but the largest shaper excursion in idle frames (excursion_mv) rose to 1.34, 2.02 and
  2.05 mV. The excursion depends on how the release of rst_b is balanced against the fall of rst,
  and it moves the opposite way at the two outer corners.

.. list-table:: Excursion against the rst_b resistor
   :header-rows: 1

   * - Resistor
     - tt
     - ss_cold
     - ff_hot
   * - 4 um
     - 0.37 mV
     - 1.16 mV
     - 1.10 mV
   * - 5 um
     - 0.57 mV
     - 1.29 mV
     - 0.69 mV
   * - 6 um
     - 0.92 mV
     - 1.48 mV
     - 0.40 mV

We kept 5 um, the only length in this table that holds all three corners within 0.2 mV of the
first cut's figures (0.94, 1.18 and 0.62 mV). The figures for that length come from
``signoff sim signoff/channel.toml frame_hygiene --corner C`` at each corner. The others come from ngspice runs on the schematic of working copies of the phase and frame_hygiene
benches, made by ``signoff sim`` with the phase generator replaced, which are not kept.
