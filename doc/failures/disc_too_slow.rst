Discriminator too slow for bursts
=================================

The first discriminator fired on a lone hit 3.7 ns after its start and missed the third hit of a
burst, so the train bench counted 12 of 20 hits at tt. On the block bench with a typed-in CSA
waveform (disc_burst at tt) the pre-amplifier's output crossed the decision inverter's trip 1.3 ns
after its input crossed the threshold, and the first decision inverter, at 0.5 um length and about
1 uA at its trip, took another 0.8 ns to switch.

The decision inverter and its replica went to minimum length, and A1 to twice the current with half
the load resistance, which moved its pole from about 260 MHz to 450 MHz (open-loop AC run of the
pre-amplifier at tt). A wider A2 pair with a smaller gain resistor gave no gain in speed and was
not kept. The lone-hit delay on the block bench went to 2.9 ns and the third burst hit to 3.4 ns
at tt; at ss_cold the third burst hit still takes 4.0 ns there.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
