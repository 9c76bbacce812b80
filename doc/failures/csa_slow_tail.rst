CSA step with a slow tail
=========================

After a hit the first CSA output reached only half its step within 3 ns and crept on for 10 ns. The
cascode gate vcn is a high-impedance node fed by 2 uA. The output swing coupled into it through the
cascode's gate-drain capacitance, moved the input device's drain, and the input device at 0.19 V of
drain voltage has a low output resistance, so the disturbance reached the input.

We raised vcn so the input device sees 0.35 V (diode at L=8 um) and decoupled vcn with 100 fF of MIM.
The step now settles in about 5 ns with no long tail (development bench at tt, schematic).

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
