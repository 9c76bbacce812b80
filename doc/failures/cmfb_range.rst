A1 outputs held at the tail
===========================

After A1's current was doubled, one of 30 mismatch samples of the offset bench at tt never fired:
its operating point had both A1 outputs at 0.14 V, on the tail, with A2 off and the auto-zero loop
open. In that sample the fixed loads gave 10.7 uA a side and the common-mode control transistors,
with their diode carrying the whole CMFB tail of one unit, only 2.5 uA more, less than the tail's
28 uA.

A wider control side (five fixed units, control pfets four times their diode) freed that sample
but left the CMFB loop at 18 deg of phase margin (cmfb_loop at tt), and a capacitor on the control
node made it worse. The design keeps six fixed units, control pfets the size of their diode and a
CMFB tail of two units: all 30 samples fire at each corner (offset bench) and the loop has 50 to
52 deg (cmfb_loop at tt, ss_cold and ff_hot).

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
