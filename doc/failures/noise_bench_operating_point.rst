Noise bench dominated by its own operating-point trick
======================================================

A .noise run needs a DC path at the CSA input while the reset switch is open. The first bench held the
reset gate at 1.0 V to leave the switch weakly on. Its channel, at tens of megohms, then made most of
the noise below 100 MHz, and the result swung by a factor of three with the input device's width.

The bench now holds the switch fully off and sets the operating point with a noiseless 1 Gohm resistor
(ngspice's noisy=0) across the CSA, which acts only below 40 kHz.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
