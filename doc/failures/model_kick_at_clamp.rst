Model release dip reached the shaper through the clamp
======================================================

On the clamped frame the model bench read ``model_qmin`` at -43.5 % at tt (69.8 aC on the model
against 123.4 aC on the transistors, commit 138de1f). The model's lone hit peaked at 9.0 mV and
fired 2.38 ns after its start, against 7.2 mV and 3.03 ns on the transistors.

The model applied the CSA's release dip at the reset's release, and its recovery after the clamp
opened reached the shaper as a step of about +3 mV, because the dip was fitted on the CSA output
from the reset's release, where most of it falls while the clamp still holds the shaper.

With a clamp the dip now starts as the clamp opens, at what is left of it then, and the bench fits
it from the clamp's release. ``model_qmin`` then read -6.4 % at tt (115.5 against 123.4 aC,
``signoff sim signoff/channel.toml model --corner tt`` at commit db8c274), and -1.13 % in the CI run
at 279ed9a, after the phase generator's later changes.
