Triangular reset pulse let the CSA error grow frame by frame
============================================================

The first phase generator made rst with a ratioed gate whose pull-up was a bias-referenced current
source. The pulse was 0.35 ns wide at half supply and peaked at 1.6 V. The CSA reset loop (time
constant near 150 ps with the shaper and diode loads) could not settle inside it, the error left at
release was amplified by the noise gain of about 17, and the next reset started further off. In the
whole channel the shaper output swung by hundreds of millivolts within ten frames (hits bench at tt).

rst now comes from a static NAND of the clock and the delayed edge, so it reaches full supply and
stays flat for about 0.5 ns at tt (reset end 0.58 ns). Only its pull-down is long, which keeps the
slow fall.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
