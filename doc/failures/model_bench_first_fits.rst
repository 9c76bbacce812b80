First fits of the model bench
=============================

Three fits of the model bench's first cut failed on its own runs at tt, ss_cold and ff_hot, none
of them committed.

- The noise bench's ``.noise`` with a summary count keeps one point of the spectrum, so the
  density file held a single line and the band fit stopped. The bench now runs a second
  ``.noise`` without the summary for the density.
- The injected charge was taken as the injection frame's step over the hit frame's step at the
  frame's end, where the CSA has not finished rising after the 1.8 ns hit. It read 170 aC at tt
  against the charge bench's 159 aC. It is now a step fitted through the CSA's rise and divided
  by the fitted charge gain: 157.5 aC (model bench at tt).
- The noise band's two time constants can swap with only the scale changing, and at ff_hot the
  fit returned them the other way round from tt. The fit now returns the pair shorter first,
  and the model's noise is the same either way.

Each is covered by a test in ``tests/test_model_fit.py`` (the density's pair in both orders, a
step of either sign) or by the model bench itself, which stops on a missing or short file.
