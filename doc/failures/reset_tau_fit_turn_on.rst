Reset time constant fitted on the turn-on
=========================================

The first cut of the frame hygiene bench's ``reset_tau_ns`` fitted the CSA input's settling from
its largest deviation, or from where the deviation first fell to 30 % of it. On the real phase
generator the post script stopped at tt and ff_hot with "no time constant inside the tried range"
(``frame_hygiene`` at commit b5dc916), and on a probe it read 0.19 ns at tt where the waveform
showed about 0.1 ns.

The reset's turn-on kicks the input before the loop settles, so the deviation dips below 30 % and
rises again, and the fit started on the kick. The fit now starts after the last sample whose
deviation is at least 30 % of the largest, and reads 0.10, 0.12 and 0.11 ns at tt, ss_cold and
ff_hot in the CI run at 279ed9a. The tests in tests/test_frame_hygiene.py build settling waveforms
with a known time constant.
