CMFB margin lost on the extracted core
======================================

With the discriminator core simulated as extracted, the CMFB loop's phase margin fell from 49 to
51 deg to 41.3 deg at tt, 44.5 deg at ss_cold and 41.4 deg at ff_hot (cmfb_loop), against 45 deg.
The crossover stayed near 94 MHz while the extracted wiring on A1's outputs and on the control
gates lowered the loop's second pole.

The CMFB diode is now twice the width of the control pfets, so the loop gain halves and the pole
at the diode's node rises. The margin is 61.3, 61.7 and 64.7 deg at tt, ss_cold and ff_hot, and the
30 mismatch samples of the offset bench all fire at every corner (within 1.11 mV at three sigma),
so the control side still has the range that one sample once lacked.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, with the core extracted, of the benches it names or of working copies of them that are not
kept.
