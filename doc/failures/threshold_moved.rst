Threshold moved with the discriminator
======================================

After the discriminator's changes for speed, the lone-hit peak at the shaper output fell from
9.6 mV to 8.8 mV (hits bench at tt), so a 4.8 mV threshold stood at 0.54 of the peak against the
0.48 to 0.52 allowed. The cause was not isolated. The discriminator's input pair sees a higher
vb than before, which may raise its input capacitance on the shaper node.

vth is now 4.4 mV (threshold_ratio 0.498 at tt). The threshold over noise fell with it to 5.94 at
tt, and that row stays open.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
