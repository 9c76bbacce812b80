Residual offset from the decision inverter
==========================================

At minimum size (0.42/0.84 um by 0.15 um) the decision inverter and its replica differ in trip
point by enough that, divided by the pre-amplifier's gain of about 40, the residual offset reached
4.6 mV at three sigma (offset bench, 30 samples at tt), against 1.2 mV with the 0.5 um inverter.

Length and width were swept on the offset and disc_burst benches at tt and ss_cold. Four times the
minimum width at minimum length gave 1.05 mV at three sigma with the speed of the minimum-size
inverter; the disc keeps that size and the replica copies it.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
