A2 too slow at a lower current
==============================

A2 at 16 uA instead of 24 uA, with its pair, mirror and tail scaled by two thirds and its gain
resistor raised from 100 kohm to 150 kohm to hold the gain, cut the discriminator's idle current at
ss_cold from 49.3 uA to 42.9 uA, but the third hit of the typed-in burst fired 4.45 ns after its
start instead of 3.995 ns (disc_burst at ss_cold). At 12 uA with 200 kohm the second and third
hits did not fire within 5 ns. A2's output pole is on the path from the threshold crossing to the
decision, and its load (the first decision inverter, the feedback switch and the wire) does not
scale with A2.

A shorter mirror (2/0.25 um instead of 4/0.5 um) gave back about 80 ps at 24 uA, and 0.13 ns at
16 uA (4.33 ns), which is not enough. A2 stays at 24 uA.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
