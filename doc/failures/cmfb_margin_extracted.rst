CMFB margin lost on the extracted core
======================================

With the discriminator core simulated as extracted, the CMFB loop's phase margin fell from 49 to
51 deg to 41.3 deg at tt, 44.5 deg at ss_cold and 41.4 deg at ff_hot (cmfb_loop), against 45 deg.
The crossover stayed near 94 MHz while the extracted wiring on A1's outputs and on the control
gates lowered the loop's second pole.

A wider CMFB diode lowers the loop gain and raises the pole at the diode's node. At twice the
control pfets' width the margin was 61 to 65 deg, and the 30 mismatch samples of the offset bench
all fired, but the auto-zero from cold no longer found a trip point at tt and ss_cold (az_start):
the control side had lost the range that the first auto-zero needs when both plates start at 0 V.
At 1.5 times the width the margin is 51.7, 54.0 and 52.8 deg at tt, ss_cold and ff_hot, az_start
reads 0.16, 0.75 and -0.02 mV, and the offset bench stays within 1.11 mV at three sigma with every
sample fired.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, with the core extracted, of the benches it names or of working copies of them that are not
kept.
