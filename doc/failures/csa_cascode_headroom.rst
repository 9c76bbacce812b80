CSA load pushed into triode by its cascode bias
===============================================

The first CSA biased its PMOS cascode from a diode-connected PMOS fed by a unit sink. That gate sat
near 0.4 V, the cascode source near 1.52 V, and the load PMOS had only 0.28 V across it at tt. The
load ran in triode and the stage drew 47 uA instead of 100 uA (development bench at tt, schematic).

The PMOS threshold in this kit is close to 1 V, so a cascode gate derived from a second PMOS drop lands
too high. We now tie the cascode gate to vssa. Its own source-gate voltage (about 1.15 V at 100 uA)
then leaves the load 0.44 V or more at every corner, and the bias branch is gone.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
