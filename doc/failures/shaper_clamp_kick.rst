Shaper clamp fired the discriminator
====================================

A clamp of the shaper output to vssa, closed for about 0.3 ns after the reset's release with a
half-size dummy, cut the trace of a hit in the next frame from about 10 mV to about 2.4 mV at tt
(``frame_hygiene``). In the channel it fired the discriminator: ``inject`` at tt counted 32 frames
with no injection and none with injections, and ``hits`` had idle fires at every corner.

The clamp's own release puts its channel charge on the 185 fF shaper node, and the dummy takes up its
share only when clamp_b has risen, after the switch is off. The node moved by 2 to 6 mV in every
frame, and the CSA output followed through the shaper capacitor. At ss_cold the clamp also stayed
closed past the hit's start at 1.0 ns, because the reset ends 0.89 ns after the edge.

The clamp was taken out. doc/frame_hygiene.rst keeps the three attempts and the figures.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
