Shaper baseline restorer tried and removed
==========================================

In test mode an injection comes in every frame, and each starts on the previous reset's
undershoot at the shaper output, so the hit delay grows frame by frame until every other
injection is missed (inject bench at tt: 18 of 32 counted).

A switch from the shaper output to vssa, closed during the CSA reset, with a dummy, was tried. On
the hits bench at tt the lone-hit peak fell from 8.8 mV to 4.3 mV and two hit-free frames fired;
the inject bench counted 15 of 32 and 16 in the frames with nothing to inject. The cause was not
isolated (the CSA's settling after reset appears at the shaper output once the capacitor is
clamped), and the switch was removed. The inject row stays open.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
