Smaller sense current in the phase generator
============================================

The reset's end is set by how fast the sink discharges sense against the hvt pfet. The precharge
puts about 20 fC a frame on sense and the sink's node, and with the sink's own charge the sense
path of the first cut drew about 4.5 uA at tt. We tried to scale the sink's current and the sense capacitance down together. In each
case the start gate and the drivers were already cut to near their present sizes.

- A 1.5 um sink with a 0.42 um pfet on sense in the start gate ended the reset 1.67 ns after the
  edge at tt. A longer hvt pfet pulled it in only to 1.47, 1.40 and 1.39 ns (0.3, 0.5 and 0.8 um
  long), so below about 5 fF the sense node is not what sets the time. The sink's drain, its
  gate-to-source capacitance and the gates on sense remain.
- Shorter sinks of the same ratio (1.2 um by 0.15 um, and 2 um by 0.25 um) ended the reset at 1.43,
  1.77 and 1.29 ns, and at 1.51, 1.65 and 1.44 ns (tt, ss_cold, ff_hot). Their current follows the
  bias less closely than the 0.5 um device does, and the ends spread by 37 % and 15 %.
- A shorter delay resistor (150 kohm) with a 3 um sink saved 0.6 uA, but ended the reset at 1.27,
  1.38 and 1.21 ns, a spread of 14 %.

The sink stays at 4 um by 0.5 um. The reset's end is now trimmed by the start gate's pull-up
(0.63 um on sense), which moved it 34 ps earlier at tt than a 0.42 um device. Every figure in this
note comes from ngspice runs on the schematic of working copies of the phase bench, made by
``signoff sim signoff/channel.toml phase --corner C`` with the phase generator replaced, which are
not kept.
