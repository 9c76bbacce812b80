Frame hygiene
=============

Every frame starts with the CSA reset and the shaper clamp. At the clock edge the reset switch
closes across the feedback capacitor and a small switch clamps the shaper output to vssa, its rest
level. While both are closed the CSA settles as a diode-connected stage and the shaper capacitor
follows its output, so neither the CSA's return step nor the CR's memory of the last frame reaches
the discriminator. The reset opens about 1.2 ns after the edge, the clamp opens 0.06 to 0.12 ns
later, the injection edge follows the clamp, and the hit's phase is 1.5 ns. One one-shot chain in
``pcp_phase`` makes the reset, the clamp and the injection edge, so their order is fixed.

We require that the reset leaves no trace in the counting window: in an idle frame the shaper output
stays within 0.5 mV of its rest level (0 V) from the hit's phase to the next edge, whatever the
previous frame held. The ``frame_hygiene`` bench runs the front end with the discriminator as its
load and the phase generator as its driver, and prints:

- the largest shaper excursion in an idle frame after an idle frame, a 160 aC hit, an injection and
  a 200 aC hit (row ``frame_hygiene``, the worst of the four);
- the CSA output over the counting window of the idle frame after the 200 aC hit, against the idle
  frame after an idle frame (row ``reset_residue``, 1.2 mV, which maps to about 0.5 mV at the
  shaper);
- the loaded reset time constant, fitted to the tail of the CSA input's settling in the reset after
  the 200 aC hit (``reset_tau_ns``).

The ``charge`` bench prints the reset pedestal of an idle frame and of the idle frame after a
200 aC hit (row ``pedestal_after_large``, 20 aC either sign).

Present figures
---------------

Schematic front end and phase generator with the extracted discriminator core, from the CI run at
commit f5efaee (``frame_hygiene`` and ``charge``).

.. list-table::
   :header-rows: 1

   * - Corner
     - After idle
     - After a hit
     - After an injection
     - After 200 aC
     - CSA drift after 200 aC
     - tau_r
     - Idle pedestal
     - Pedestal after 200 aC
   * - tt
     - +0.54 mV
     - -0.46 mV
     - -0.42 mV
     - -0.51 mV
     - -1.29 mV
     - 0.10 ns
     - +13.8 aC
     - +5.6 aC
   * - ss_cold
     - -1.52 mV
     - -1.57 mV
     - +1.39 mV
     - -1.54 mV
     - -0.94 mV
     - 0.11 ns
     - +26.9 aC
     - +18.6 aC
   * - ff_hot
     - -0.67 mV
     - -0.81 mV
     - -0.74 mV
     - -0.84 mV
     - -0.56 mV
     - 0.11 ns
     - +6.4 aC
     - +3.7 aC

The first frame's figures were 11.7 to 15.9 mV. The memory of the last frame is now about as large
as the reset's own release, which the idle frame after an idle frame shows alone. ``frame_hygiene``
is still missed at every corner and ``reset_residue`` at tt, and both stay on the pending list.

The frame at ss_cold
--------------------

The frame was closed as one sum at ss_cold from measured figures (``phase``, ``frame_hygiene`` and
``hits`` at ss_cold, schematic with the extracted core; ``phase`` at commit ecc9746, the others in
the CI run at f5efaee with the same circuits):

.. list-table::
   :header-rows: 1

   * - Step
     - From the edge
     - Length
   * - Reset switch closes (rst through half supply)
     - 0.17 ns
     - 0.17 ns
   * - Reset conducts: about 9.7 loaded tau_r of 0.112 ns
     - 1.26 ns
     - 1.09 ns
   * - Clamp opens
     - 1.38 ns
     - 0.12 ns
   * - Margin to the hit
     - 1.50 ns
     - 0.12 ns
   * - Hit to the shaper's threshold crossing, third burst hit
     - 2.83 ns
     - 1.33 ns
   * - Left to the discriminator
     - 4.80 ns
     - 1.97 ns
   * - Before the next edge
     - 5.00 ns
     - 0.20 ns

The discriminator takes 2.09 to 2.13 ns at ss_cold, so the third burst hit fires 3.43 ns after its
start, 0.07 ns before the next edge. ``burst_hits`` and ``idle_frames`` are met there, but without
the 0.2 ns the sum keeps, and the discriminator must give back about 0.15 ns at ss_cold at about
3.5 mV of overdrive. At tt the crossing comes 1.33 to 1.45 ns after the hit's start and the
discriminator takes 1.62 to 1.65 ns, so every hit fires 2.99 to 3.08 ns after its start; at ff_hot
2.76 to 2.83 ns. The phase generator locks the reset's width to the clock period, so the first two
rows hold at the crossings of the ranges as well (note "Crossings").

The reset's tail is slower than its start. The fitted tau_r is the slowest part of the settling,
and the residue after a 200 aC hit still reads 1.3 mV at the CSA output at tt after about ten of
them. A residue of 0.06 mV on the input, about 0.2 % of the hit's step at the input, is enough for
that. A longer reset would push the clamp past the hit's phase at ss_cold.

Attempts on the clamped frame
-----------------------------

Each attempt was judged by ``frame_hygiene`` at the three corners, then by ``hits`` and ``inject``
at tt. Attempt 1 drove the switch gates from ideal pulses in a working copy, and attempt 2 ran
copies of the deck with the CSA's cell edited; neither copy was kept. Attempt 3 is the product.

#. Probe with the revision's parts: the reset from 0.05 to 1.2 ns, the clamp to 1.28 ns, a 1 um
   output-side dummy, the standard-threshold switch and the hit at 1.5 ns. The memory was gone
   (the frames after a hit within 0.4 mV of the idle frame at tt), but the release itself left
   +2.9 mV at tt, +1.8 mV at ss_cold and -3.5 mV at ff_hot in every idle frame. The output-side
   dummy pushed the CSA output up by 2 to 9 mV at the release, more at the fast corner, because its
   channel forms after the switch is already off. A 0.42 um dummy still left +2.4 mV at tt on the
   real phase generator, and none left -0.9 to -3.4 mV. The output-side dummy was dropped.
#. The real phase generator with the standard switch and no output-side dummy: the idle frames
   stayed within 1 mV at tt, but the CSA drift after a 200 aC hit was 13.8 mV at ss_cold. At the
   input's 0.76 V and a 1.71 V gate, the switch has about 0.2 V of drive at ss_cold, so the reset
   loop settled too slowly inside the real gate's shorter flat top. Wider switches helped ss_cold
   (4 um: 0.14 mV in a probe) but made the reset loop ring at tt (1.6 mV), and the input-side
   dummy that cancels them carries more charge.
#. An lvt switch and an lvt input-side dummy (0.98 um by 0.175 um, trimmed on the idle frame at tt
   and ff_hot, where 0.95 and 1.0 um gave +2.3 and -1.1 mV at tt), no output-side dummy and the hit
   at 1.5 ns: 0.94, 1.18 and 0.62 mV, and 1.91, 1.77 and 0.63 mV after 200 aC (commit 138de1f).
   The phase generator's later cut in current, with faster edges at the start of the reset, moved
   them to the figures above. ss_cold no longer follows the dummy's width, and its excursion is
   the pedestal of the release.

Both rows stay missed after these three attempts. What is left is the reset's release charge, which
differs between the corners by more than 0.5 mV at the shaper for any one dummy, and the slow tail
of the reset loop. The design review records the mismatch of the switch and its dummy as a further
source (case R21), which no run has measured yet.

The CSA's charge gain
---------------------

A lone 160 aC hit steps the CSA output by about 21 mV by the end of its frame, which reads as an
effective feedback capacitance near 7.5 fF against the 5 fF drawn. A probe with the reset held open
for 25 ns (a working copy, not kept, at tt) shows where it goes: the step settles to 27.1 mV, so the
charge gain is 0.169 mV/aC and the effective capacitance 5.9 fF. The MIM capacitor is 5.2 fF with
its perimeter, and the open-loop gain near 190 (the input moved 0.144 mV for the 27.1 mV output)
adds (Cin + Cf)/A, about 0.5 fF. The rest of the shortfall inside a frame is the CSA's rise, about
1.1 ns, which is unfinished when the next reset comes. The shaper's load does not enter: the same
probe with the shaper's resistor taken out or the shaper removed settled within 0.1 mV of it. At
ss_cold the settled step is 23.3 mV, with the MIM at its high corner.

Rows of the first frame
-----------------------

Four project rows on the pending list were stated for the first frame's timing:

- ``reset_end_ss`` is retired. Its 0.7 ns bound was the first plan's; the clamped frame ends the
  reset at 1.26 ns at ss_cold by design, and the frame sum above holds it.
- ``pedestal_ff_hot`` is restated as ``pedestal_idle``. The idle pedestal is now +13.8 aC at tt,
  +26.9 aC at ss_cold and +6.4 aC at ff_hot, against the 6 aC that the hygiene row allows.
- ``lone_delay_tt`` is retired. Its 2 ns bound was the first plan's; the frame sum leaves 3.3 ns
  from the hit's start to 0.2 ns before the next edge, and the lone hit fires 3.00 ns after its
  start at tt.
- ``disc_burst_ss`` is restated for the clamped frame: the discriminator's time from the threshold
  crossing to ``hit`` at ss_cold, against the 1.99 ns the frame leaves.

Choosing the frame
------------------

The frame we now design for closes the CSA's reset switch and a clamp of the shaper output to vssa
together at the clock edge. The clamp holds the shaper output at rest while the CSA returns, so the
CR's capacitor follows the CSA output and keeps nothing of the last frame. In reset the CSA settles
as a diode-connected stage with a loaded time constant tau_r of about 0.175 ns at tt and 0.195 ns
at ss_cold, and after a turn-on of about 0.1 ns the reset leaves exp(-(length - 0.1 ns) / tau_r) of
the charge it found. The switch opens at the end of the reset length, the clamp 0.08 ns later, and
the hit may start only after that. A later hit leaves the discriminator less of the frame, and a
hit whose charge is still arriving at the next edge loses part of its peak.

The discriminator must fire within 4 ns of the hit's start and at least 0.2 ns before the next
clock edge, since a fire after the edge is counted in the next frame.

How the sweep was made
~~~~~~~~~~~~~~~~~~~~~~

The sweep runs the channel model with its shaper clamp (note "Channel model", sections
"Equations" and "Hit frames") through ``python3 model/frame_sweep.py``. Its parameters are the
model bench's fits at tt and ss_cold (``signoff sim signoff/channel.toml model --corner C`` on main
at 34ddcd8), made on the schematic front end and phase generator with the discriminator core as
extracted from its drawing. The new dummies are assumed to remove the release dip and the
pedestal, so both are zero, and the noise is off. Each choice sets:

- the hit phase, 1.2 to 1.8 ns after the clock edge in steps of 0.1 ns,
- the reset length, 0.8 to 1.3 ns, with the residue above at each corner, the CSA settling with
  tau_r in reset and the clamp held to 0.08 ns after it, the same at both corners,
- the CSA rise, 0.8, 1.0 and 1.25 times the corner's fit (1.14 ns at tt),
- the shaper's tau at tt, 1.5, 2.0, 2.6 and 3.2 ns, scaled at ss_cold by the ratio of the two
  corners' fits (2.84 against 2.15 ns).

A choice whose clamp opens after the hit's start is infeasible. For every other choice the lone
hit's peak at tt inside its frame sets the threshold at half of it, and the same threshold is used
at ss_cold. At each corner the testbench runs a lone hit after ten idle frames and a burst of three
hits in consecutive frames. The ss_cold figures are those of the third burst hit, and the
discriminator delay left is 4.8 ns less the hit phase and the time from the hit's start to the
shaper's threshold crossing.

The noise at tt is the fitted 0.614 mV. Its white 80 % is scaled by the integral of ``|H|^2``
for ``H = s tau_s / ((1 + s tau_a)(1 + s tau_s))``, which is proportional to
tau_s / (tau_a (tau_a + tau_s)), against the fitted taus, and its 1/f and kT/C shares of 10 % each
are held. The noise at ff_hot is taken as 1.059 times that at tt, the ratio of the last CI
run's threshold over noise at the two corners. Every figure in this section is from the model.

Best rows
~~~~~~~~~

The six best of the twelve pairs of CSA rise and shaper tau, each in its best row with at least
1.2 ns of discriminator delay left at ss_cold, by threshold over noise at ff_hot, from the
generated table "Frame sweep". All six have a hit phase of 1.2 ns and a reset of 0.8 ns.

.. list-table::
   :header-rows: 1

   * - CSA rise, tt
     - Shaper tau, tt
     - Lone peak, tt
     - Threshold
     - Third hit overdrive, ss_cold
     - Third hit crossing, ss_cold
     - Third hit fire, ss_cold
     - Lone hit fire, ss_cold
     - Delay left, ss_cold
     - Threshold over noise, tt
     - Threshold over noise, ff_hot
   * - 1.42 ns
     - 3.2 ns
     - 8.93 mV
     - 4.46 mV
     - 3.67 mV
     - 1.60 ns
     - 3.86 ns
     - 4.06 ns
     - 2.00 ns
     - 7.76
     - 7.33
   * - 1.14 ns
     - 3.2 ns
     - 9.58 mV
     - 4.79 mV
     - 3.89 mV
     - 1.52 ns
     - 3.73 ns
     - 3.94 ns
     - 2.08 ns
     - 7.43
     - 7.02
   * - 1.42 ns
     - 2.6 ns
     - 8.18 mV
     - 4.09 mV
     - 3.43 mV
     - 1.54 ns
     - 3.78 ns
     - 3.99 ns
     - 2.06 ns
     - 7.30
     - 6.90
   * - 0.91 ns
     - 3.2 ns
     - 10.20 mV
     - 5.10 mV
     - 4.08 mV
     - 1.45 ns
     - 3.62 ns
     - 3.84 ns
     - 2.15 ns
     - 7.05
     - 6.65
   * - 1.14 ns
     - 2.6 ns
     - 8.84 mV
     - 4.42 mV
     - 3.65 mV
     - 1.47 ns
     - 3.67 ns
     - 3.88 ns
     - 2.13 ns
     - 7.02
     - 6.63
   * - 1.42 ns
     - 2.0 ns
     - 7.25 mV
     - 3.62 mV
     - 3.12 mV
     - 1.46 ns
     - 3.69 ns
     - 3.91 ns
     - 2.14 ns
     - 6.72
     - 6.34

The table shows three trades:

- Hit phase against peak. From 1.2 to 1.8 ns the lone peak does not fall, because the shaper
  output peaks 2.3 to 3.1 ns after the hit's start and so stays inside the frame. Each 0.1 ns of
  phase takes 0.1 ns from the discriminator instead, and the earliest phase that the clamp allows
  is the best.
- Reset length against residue. From 0.8 to 1.1 ns the residue falls from 1.8 % to 0.3 % at tt and
  from 2.8 % to 0.6 % at ss_cold, and the third hit's overdrive at ss_cold moves by less than
  0.1 mV (3.67 against 3.59 mV with 1.42 and 3.2 ns). A residue of the other sign would take off
  what it adds here. The length matters through the phase, because the clamp must open before the
  hit: 1.1 ns is the longest reset that still allows a hit at 1.2 ns.
- Taus against noise. A longer shaper tau raises the peak faster than the white noise, and a slower
  CSA lowers the noise faster than the peak. With the CSA at 1.14 ns, a tau_s of 1.5 to 3.2 ns
  takes the peak from 6.83 to 9.58 mV and the noise from 0.581 to 0.645 mV. With tau_s at 3.2 ns,
  a CSA rise of 0.91 to 1.42 ns takes the peak from 10.20 to 8.93 mV and the noise from 0.724 to
  0.575 mV. Both slow the shaper's crossing at ss_cold, from 1.26 ns (0.91 and 1.5 ns) to
  1.60 ns (1.42 and 3.2 ns).

Only tau_s of 3.2 ns with a CSA rise of 1.14 or 1.42 ns reaches a threshold over noise of 7 at
ff_hot.

Choice
~~~~~~

No choice meets the burst at ss_cold with the present discriminator fits. The fires at tt meet for
every row up to a phase of 1.5 ns. At ss_cold the discriminator takes about 2.2 ns from the
shaper's crossing to fire on the third burst hit and about 2.4 ns on the lone hit, whose fire comes
after the edge in every row with a threshold over noise of 7. The model's pre-amplifier has not
returned to rest after the previous fire, so in the model a burst hit fires about 0.2 ns before a
lone hit. Only 21 choices, with a CSA rise of 0.91 or 1.14 ns and tau_s of 2.6 ns or less, fire
every hit inside its own frame at ss_cold, and none of them keeps the 0.2 ns to the edge. Their
threshold over noise at ff_hot is 6.3 at most.

We take as the best trade a hit phase of 1.2 ns, a reset of 1.0 ns with the clamp to 1.08 ns, a
CSA rise of 1.42 ns at tt and a shaper tau of 3.2 ns at tt. Its threshold is 4.46 mV, and its
threshold over noise is 7.76 at tt and 7.33 at ff_hot. At ss_cold the third burst hit overdrives
the threshold by 3.61 mV and crosses it 1.62 ns after its start, which leaves the discriminator
1.98 ns. The present discriminator takes 2.27 ns there and about 2.44 ns on the lone hit, so it
must become about 0.5 ns faster at ss_cold at this overdrive. The 1.0 ns reset leaves 0.6 % of the
charge at tt and 1.0 % at ss_cold, and 0.12 ns between the clamp opening and the hit.

The choice asks more of the rest of the channel:

- The phase generator must hold the reset length, the clamp and the hit phase over the corners.
  The present one-shot's reset runs 0.60 ns at tt and 0.88 ns at ss_cold.
- The CSA rise of 1.42 ns needs a heavier band limit, and band limits above 100 fF have already
  made the reset loop alternate between frames (the first of the attempts above). tau_r is
  assumed not to change with it. If the band limit cannot grow, the CSA as it is (1.14 ns) with tau_s of 3.2 ns gives
  7.02 at ff_hot and leaves 2.06 ns at ss_cold, with no margin on the noise estimate.
- A tau_s of 3.2 ns at tt is about 4.2 ns at ss_cold, so a hit's tail reaches well into the next
  frame and only the clamp removes it.
- The sweep has no kick as the reset or the clamp opens. The clamp of the earlier attempts put 2 to
  6 mV on the shaper node as it opened and fired the discriminator, so its dummy must take that
  back before the hit at 1.2 ns.


The transistors moved the choice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep assumed a tau_r of 0.175 to 0.195 ns and a reset length that holds over the corners.
With the switch and the phase generator built, the reset at ss_cold needed 1.28 ns to leave the
residue above, the clamp opens at 1.41 ns there, and a hit at 1.2 ns would start under the clamp.
The hit phase is therefore 1.5 ns, which the sweep shows costs no peak and 0.3 ns of the
discriminator's time. The CSA's rise and the shaper's tau are kept as they are: the sweep's 3.2 ns
shaper and slower CSA would raise the threshold over noise to about 7.3 at ff_hot, and are left to
the noise work, because they also slow the threshold crossing at ss_cold by about 0.15 ns.

Why the first frame kept a trace
--------------------------------

The residue that matters is the error on the CSA input when the switch opens. With the switch
closed the CSA settles with a time constant of its total load over gm, about 0.12 ns with the first
cut's 50 fF band limit. When the switch opens, the input returns to its operating point and the
output moves by the input's error times (Cin + Cf)/Cf, which is 17, with the CSA's own rise time
tau_a. A 30 uV error on the input therefore gives 0.5 mV at the CSA output and a similar pulse at the
shaper. The settling needed in a 0.5 ns reset is about eight time constants, and the input's own
80 fF (diode and gate) already sets 40 ps at 1.9 mS, so the target asks for a CSA about twice as fast
in reset as the present one, with the band limit that sets the noise still in place.

The same factor of 17 applies to the kT/C noise sampled by the reset (about 0.12 mV rms on the
input in reset), which ``.noise`` cannot see. It appears as a random step of about 2 mV rms at the
CSA output in every frame, so a reset through the CSA's own loop can never give a clean frame to
0.5 mV at the shaper with tau_a near 1.5 ns.

Attempts on the first frame
---------------------------

Each attempt was judged by ``frame_hygiene`` at the three corners, then by ``hits`` and ``inject``.

#. Shaper clamp to vssa closed from the reset's release for about 0.3 ns, a second half-size dummy on
   the CSA output, on the front end with the 160 fF band limit. The reset loop no longer converged:
   the sampled loop gain from one frame's residue to the next was about -1.6, and the CSA output
   swung between 0.06 and 1.5 V on alternate frames (``frame_hygiene`` at tt, excursions near
   500 mV). Band limits of 80, 100 and 120 fF gave 7, 8 and 9 mV with alternating frames above
   100 fF. This led to the first cut's 50 fF band limit being restored.
#. The clamp closed from the clock edge, so the shaper capacitor takes up the reset step with its
   node held. The shaper capacitor then loads the CSA during the reset and the loop diverged again,
   with the 50 fF band limit too (excursions of 44 to 540 mV at tt).
#. The clamp from the reset's release, the output-side dummy with a stronger rst_b driver and the
   input dummy trimmed to 0.195 um, on the 50 fF band limit with the 220 fF, 14 kohm shaper:
   ``frame_hygiene`` reached 3.9 mV at tt and 5.4 mV at ff_hot, but 17.7 mV at ss_cold, where the
   reset ends 0.89 ns after the edge and the clamp is still closed at 1.0 ns. The pedestal trim held
   only at tt (-9.6 aC, against +81 aC at ss_cold and +148 aC at ff_hot). The same clamp and dummy on
   the first cut's CSA and shaper gave 4.4 mV at tt and 15.6 mV at ss_cold, and in the channel its
   release kick of 2 to 6 mV fired the discriminator: ``inject`` at tt counted 32 with no injection
   and 0 with injections, and ``hits`` had idle fires at every corner.

None of the three was kept on that frame. The clamped frame above replaced it.

