Threshold no longer half the peak after the phase generator changed
===================================================================

The threshold was set to 3.6 mV, half the 7.2 mV lone peak at tt on the first cut of the clamped
frame's phase generator. With the phase generator cut in current and its injection pair restored,
the reset started 0.04 ns earlier and the lone peak at tt rose to 7.67 mV, so ``threshold_half_peak``
read 0.469 against 0.48 to 0.52 (``hits`` at tt, commit 7b7e9a4).

The threshold is set again whenever the frame's timing moves. It is now 3.8 mV, and the row reads
0.503 in the CI run at 279ed9a.
