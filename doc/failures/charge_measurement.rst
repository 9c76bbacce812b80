Injected charge misread through the shaper's load
=================================================

The first charge bench compared CSA output levels at the end of an injection frame, a hit frame and
an idle frame. The shaper's relaxation current flows through the CSA output for several frames, so each
level depended on what the previous frames held. The bench read 125 aC for a 3 fF injector, and the
injector was wrongly enlarged to 3.85 fF, which then read 206 aC.

The bench now compares the injection with a reference charge of 160.2 aC delivered at the same time in
the frame, each against the idle frame before it and after several idle frames. The injector is back
at 3 fF and reads 159 aC at tt.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
