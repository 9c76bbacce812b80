Model without the reset's release dip
=====================================

The model's first cut applied the reset's pedestal as a charge at the release and nothing else.
Its minimum detected charge at tt was 115.8 aC against the transistors' 97.2 aC (+19.2 %, model
bench at tt), outside the 15 % of the model_qmin row.

The discriminator was not the cause: the model's pre-amplifier, run on the transistors' own shaper
waveform at 98 aC, fired 20 ps after the transistors did. The difference was the frame's baseline.
As the reset switch opens, the CSA output dips about 10 mV and recovers in about 0.8 ns while the
dummy takes the charge back, so the shaper output is near +0.4 mV when a hit at 1.0 ns peaks. The
charge-only pedestal left the model's shaper output near -0.5 mV there instead.

The model now adds the dip at the CSA output as the switch opens and lets it recover with its own
time constant, both fitted to the idle frame of the front-end deck. The error is +0.8 % at tt,
-0.2 % at ss_cold and +6.2 % at ff_hot (model bench runs of ``make trains``).

The first fit of the reset residue as a decay over the reset pulse also failed at ss_cold and
ff_hot, where the residue has the opposite sign and the decay's base went negative. The reset is
now a linear map of the charge it finds, which holds either sign.
