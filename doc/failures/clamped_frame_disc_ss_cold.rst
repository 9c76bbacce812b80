Clamped frame misses the burst at ss_cold
=========================================

The frame sweep on the channel model (note "Frame hygiene", section "Choosing the frame") looked
for a hit phase, reset length, CSA rise and shaper tau that fire every lone and burst hit once in
its own frame, within 4 ns and 0.2 ns ahead of the next edge, at tt and at ss_cold, with the
present discriminator's fits. No choice of the 468 feasible ones does. Every row up to a phase of
1.5 ns meets at tt. At ss_cold the lone hit fires 3.66 to 4.06 ns after its start, so at the
earliest phase of 1.2 ns it is at best 0.06 ns short of the margin, and in the rows with a
threshold over noise of 7 at ff_hot it fires after the edge.

The clamp does what it should: with the reset's residue below 3 %, the third hit of a burst peaks
within 0.1 mV of the lone hit at tt. What is left is the discriminator's speed at ss_cold. It takes
about 2.2 ns from the shaper's threshold crossing to fire on a burst hit and about 2.4 ns on a lone
hit, against about 2.0 ns that the frames with the lowest noise leave it.

The frame chosen in the note leaves 1.98 ns at ss_cold and needs a discriminator about 0.5 ns
faster there. Every figure comes from ``python3 model/frame_sweep.py`` on the model bench's fits at
tt and ss_cold (``signoff sim signoff/channel.toml model --corner C`` on main at 34ddcd8).
