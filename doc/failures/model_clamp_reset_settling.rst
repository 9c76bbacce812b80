Shaper clamp in the model without the reset's settling
======================================================

The first cut of the model's shaper clamp held the shaper output at rest and let the CR's capacitor
follow the CSA output, but left the CSA output to return in reset with its closed-loop rise
(1.42 ns in the run below). At tt, with a hit phase of 1.2 ns, a 1.0 ns reset, the clamp to
1.08 ns, a shaper tau of 3.2 ns and a threshold of 4.46 mV, the lone hit peaked at 8.93 mV, and the
second and third hits of a burst peaked at only 5.00 and 4.86 mV and did not fire.

The CSA output was still far from its reset level when the clamp opened. It went on falling with the
closed-loop rise, and the shaper passed that fall on as an undershoot under the next hit, which is
the trace the clamp is there to remove. In the channel the CSA settles in reset as a
diode-connected stage with a time constant near 0.18 ns, and the residue used for the frame
(exp(-(length - 0.1 ns) / tau_r)) assumes exactly that.

The model now has ``reset_tau_ns``. When it is set, the CSA output decays to its reset level with it
while the switch is closed, and the burst hits above peak at 8.95 mV and fire in their own frames.
At 0 the model keeps its former reset, which the model bench's fits describe.

The figures come from the channel model's hit-frames run with the model bench's parameters at tt
(``signoff sim signoff/channel.toml model --corner tt`` on main at 34ddcd8), no release dip, no
pedestal and no noise, in a working run that is not kept.
