Output-side dummy pushed the idle frame up
==========================================

With the shaper clamp held past the reset's release, a dummy on the CSA output side of the reset
switch made every idle frame worse, not better. In a probe with ideal gate pulses (reset to 1.2 ns,
clamp to 1.28 ns, hit at 1.5 ns), a 1 um dummy left +2.9 mV at tt, +1.8 mV at ss_cold and -3.5 mV
at ff_hot at the shaper; with the real phase generator a 1 um dummy left +5.0 mV at tt and the
minimum 0.42 um dummy +2.4 mV, against -0.94 mV with none.

The dummy's channel forms as ``rst_b`` passes the output's level plus a threshold, late in its rise,
when the switch is already off. Its charge then comes from the CSA output alone, while the switch's
own output-side charge left while it still conducted and was taken up by the diode-connected loop.
The jump grows with the gate drive, so it is largest at ff_hot.

The output-side dummy was left out, and the input-side dummy was trimmed on the idle frame. The
note "Frame hygiene" keeps the attempts. The probe figures come from working copies with ideal
gate sources that are not kept; the others from ``signoff sim signoff/channel.toml frame_hygiene``
on copies of the deck with the CSA's cell edited, at commit b5dc916.
