Frame hygiene
=============

Every frame starts with the CSA reset: the switch across the feedback capacitor closes at the clock
edge, the CSA settles as a diode-connected stage, and the switch opens about 0.6 ns later (tt). The
shaper is a CR high-pass, so every step of the CSA output during and after the reset reaches the
discriminator. After a hit the reset returns the CSA output by the whole hit step, and the shaper
answers with an undershoot that decays with tau_s into the next frame.

We require that the reset leaves no trace in the counting window: in an idle frame the shaper output
stays within 0.5 mV of its rest level (0 V) from 1.0 to 5.0 ns after the edge, whatever the previous
frame held. The ``frame_hygiene`` bench runs the front end with the discriminator as its load and
prints the largest excursion in an idle frame after an idle frame, a 160 aC hit, an injection and a
200 aC hit; the project row ``frame_hygiene`` holds the worst of the four at every corner. The
``charge`` bench prints the reset pedestal in the idle frame after a 200 aC hit (row
``pedestal_after_large``, 20 aC either sign).

Present figures
---------------

Schematic front end with the extracted discriminator core, ``signoff sim signoff/channel.toml
frame_hygiene --corner C`` and ``charge`` at commit b042f86.

.. list-table::
   :header-rows: 1

   * - Corner
     - After idle
     - After a hit
     - After an injection
     - After 200 aC
     - Pedestal after 200 aC
   * - tt
     - -4.3 mV
     - -10.2 mV
     - -11.6 mV
     - -11.7 mV
     - +30.8 aC
   * - ss_cold
     - -5.0 mV
     - -13.0 mV
     - -15.8 mV
     - -13.5 mV
     - +2.3 aC
   * - ff_hot
     - -4.1 mV
     - -12.0 mV
     - -10.7 mV
     - -13.5 mV
     - +16.6 aC

Both rows are missed and stay on the pending list with these figures.

Why the reset leaves a trace
----------------------------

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

Attempts
--------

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

None of the three was kept. The clamp, its phase and the output dummy are not in the product, and
the review of an architecture change was not started for them.
