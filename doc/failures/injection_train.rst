Injections missed in test mode
==============================

In test mode the channel counts 3 of 32 injections at tt, 2 at ss_cold and none at ff_hot (inject
bench). Each injection comes 0.9 ns after the clock edge, while the shaper output still carries
the undershoot that the previous frame's reset left, and the injected pulse peaks near 7.3 mV
against 8.8 mV for a diode hit, so its overdrive shrinks frame by frame until the discriminator
fires too late. The count also moved with A1's CMFB loop: 17 of 32 with a loop of 18 deg phase
margin, 3 of 32 with the 50 deg loop that is kept (inject and cmfb_loop benches at tt).

No fix is in yet. The baseline restorer that was tried is described in its own note.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
