Channel model
=============

``model/pcp_channel_model.sv`` is a real-number model of the channel from the diode current to the
discriminator's ``hit``. It runs in Icarus (``iverilog -g2012``) with the controller or with its
own testbench ``model/tb_model.sv``, and it is what long hit trains run on, since a transistor run
of the channel reaches about a hundred frames. Its ports are those that the controller and the
diode see: ``clk``, ``csa_hold``, ``az_fb``, ``az_ref``, ``inj_en``, the diode current ``diode_na``
and ``hit``.

Equations
---------

The model steps every 50 ps, and each first-order stage moves by its exact exponential factor over
the step. Units are ns, mV and aC.

- CSA. The diode's charge collects on the feedback capacitor, ``dq/dt = i``, kept exact between
  the input's changes. The CSA output follows ``csa_gain_mv_per_ac * q`` with the closed-loop
  time constant ``csa_rise_ns``.
- Reset. For ``reset_ns`` after every clock edge, and while ``csa_hold`` is set, the switch drains
  the charge. At the release the charge is ``reset_residue * q0 + pedestal_ac``, where ``q0`` is
  the charge that the reset found, so the reset is a linear map of the frame's charge. The residue
  can take either sign. An injection frame adds ``inject_ac`` at the release. While the switch is
  closed the CSA output follows the draining charge with ``csa_rise_ns``, or, when
  ``reset_tau_ns`` is set, decays to its reset level as ``exp(-t / reset_tau_ns)``, as a
  diode-connected stage settles.
- Release dip. As the switch opens, the CSA output dips by ``release_kick_mv`` and recovers with
  ``release_tau_ns`` while the dummy takes the switch's charge back. The dip appears at the output
  directly, because it is faster than the CSA's closed-loop rise. With a clamp the dip starts as
  the clamp opens, at what is left of it then, because the clamp holds the shaper through the rest.
- Shaper. A CR high-pass: the output is ``shaper_gain * (v_csa - v_c)``, and the capacitor's
  voltage ``v_c`` follows the CSA output with ``shaper_tau_ns``. The gain below one is the
  divider of the 110 fF capacitor with the discriminator's input.
- Clamp. For ``clamp_ns`` after every clock edge, and while ``csa_hold`` is set, the clamp holds
  the shaper output at rest (0 mV, noise included), and ``v_c`` equals the CSA output with the
  release dip. The CR therefore keeps nothing of the frame before, and the output starts from
  rest when the clamp opens. With ``clamp_ns`` at 0 there is no clamp, even under ``csa_hold``.
- Noise. A seeded Gaussian sequence, low-passed with ``noise_rise_ns`` and high-passed with
  ``noise_fall_ns``, and scaled so that its rms at the shaper output is ``noise_rms_mv``. The
  clamp sets the noise to zero, and after it opens the noise grows back with ``noise_rise_ns``.
- Discriminator. The pre-amplifier's output, referred to its input, lags the overdrive
  ``v_shaper - vth_mv - offset_mv`` by ``disc_tau_ns`` and trips at zero, so its static trip point
  is the threshold plus the residual offset and the delay grows as the overdrive falls. ``hit``
  follows the trip after ``disc_delay_ns``, and is held low while ``az_fb`` or ``az_ref`` is set.

Parameters
----------

Each parameter is read from a plusarg of its own name, as the model bench prints it. Icarus takes
the first of two plusargs of one name, so each must be given once. The model bench
(``python3 model/bench.py``, a ``command`` bench of ``signoff/channel.toml``) fits them to block
simulations at the row's corner, through the corner's header and netlists. Every deck simulates
the schematic front end and phase generator with the discriminator core as extracted from its
drawing:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Deck
     - Fit
   * - csa_gain_mv_per_ac, csa_rise_ns
     - ``benches/model_frontend.sp``: CSA, shaper, injector, phase generator and the
       discriminator as the load, a 160 aC hit at the bench's hit phase into a frame
     - least squares of the CSA output, less the idle frame before it
   * - shaper_gain, shaper_tau_ns
     - the same run
     - least squares of the shaper output, given the CSA output
   * - reset_ns, clamp_ns, reset_tau_ns, reset_residue, pedestal_ac, release_kick_mv,
       release_tau_ns, inject_ac
     - the same run: an idle frame, the frame after the hit, an injection frame
     - reset and clamp falls, the tail of the CSA output's settling in the reset after the hit,
       levels against the idle frame, an exponential fit of the dip from the clamp's release, a
       step fit
   * - phase_ns
     - ``benches/common.inc``
     - the benches' hit phase, passed to the testbench
   * - noise_rms_mv, noise_rise_ns, noise_fall_ns
     - ``benches/noise.sp``
     - rms from 1 MHz to 10 GHz, and a CR-RC shape fitted to the density
   * - offset_mv
     - ``benches/offset.sp``
     - printed trip point after auto-zero, nominal devices
   * - disc_tau_ns, disc_delay_ns
     - ``benches/model_disc.sp``: the discriminator after auto-zero, steps of 0.5 to 8 mV over
       the threshold from a 1 kohm source
     - least squares of the fire times, given the input's own waveform

The CR-RC shape of the noise density is the same with its two time constants swapped, up to its
scale, so the fit gives the pair, shorter first. The generated noise is the same either way.

``clamp_ns`` and ``reset_tau_ns`` default to 0, and with both at 0 the model is the first frame,
without a clamp and with the reset's closed-loop return; the logic's testbench runs it so.

The fits and the searches are in ``model/fit.py`` and are tested in
``tests/test_model_fit.py``.

Agreement with the transistors
------------------------------

The main figure is the minimum detected charge: the least charge of a lone hit, starting at the
hit phase (1.5 ns) into the third counting frame after the auto-zero, that makes ``hit`` rise before that frame ends.
The model bench finds it by bisection on the model, with its noise off (transistor transients are
noiseless), to 0.5 aC. It then finds it by bisection on the whole channel, with the discriminator
core extracted, in ``benches/model_lone.sp`` from 40 to 160 aC to 2 aC, and prints
``qmin_error_pct``. The row ``model_qmin`` holds it within 15 % at typical.

With the reset width locked to the clock period the model bench reads 111.0 aC on the model
against 115.9 aC on the transistors at tt, -4.29 % (the CI run at commit f5efaee, extracted core). The hit at 1.5 ns makes the bound a matter of time as well as of charge:
a small hit crosses the threshold late and must still fire before the frame ends. The figures
below are from the first frame.

Model bench runs of ``make trains`` at commit 565433d, the transistors' figure on the channel
with its discriminator core extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
   * - tt
     - 97.9 aC
     - 97.2 aC
     - +0.8 %
   * - ss_cold
     - 141.8 aC
     - 142.2 aC
     - -0.2 %
   * - ff_hot
     - 81.3 aC
     - 76.6 aC
     - +6.2 %

The first cut of the model had no release dip. It applied the reset's pedestal as a charge, which
left the shaper output near -0.5 mV when a hit peaks, where the front-end deck shows +0.4 mV as
the CSA recovers from the dip. Its minimum detected charge was 115.8 aC against 97.2 aC at tt
(+19.2 %, model bench at tt on the uncommitted first cut). The model's discriminator, run in
Python on the transistors' own shaper waveform at 98.1 aC (the bench's lone-hit deck rerun with
the shaper output saved, not kept), fired 20 ps after the transistors did, so the front end was
at fault. The failure note "Model without the reset's release dip" has the rest.

Parameters at the three corners, from the same runs:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - csa_gain_mv_per_ac
     - 0.145
     - 0.125
     - 0.149
   * - csa_rise_ns
     - 1.14
     - 1.21
     - 0.95
   * - shaper_gain
     - 0.758
     - 0.728
     - 0.670
   * - shaper_tau_ns
     - 2.15
     - 2.84
     - 1.96
   * - reset_ns
     - 0.60
     - 0.88
     - 0.43
   * - reset_residue
     - +0.152
     - -0.241
     - -0.200
   * - pedestal_ac
     - -17.2
     - -5.3
     - +15.2
   * - release_kick_mv
     - -10.9
     - -9.2
     - -20.6
   * - release_tau_ns
     - 0.80
     - 0.90
     - 0.73
   * - inject_ac
     - 157.5
     - 204.6
     - 113.4
   * - noise_rms_mv
     - 0.614
     - 0.557
     - 0.650
   * - noise_rise_ns, noise_fall_ns
     - 0.62, 83
     - 0.69, 90
     - 0.52, 84
   * - offset_mv
     - -0.012
     - +0.019
     - -0.015
   * - disc_tau_ns
     - 1.05
     - 1.39
     - 0.80
   * - disc_delay_ns
     - 0.83
     - 1.02
     - 0.69

The residue is the CSA's reset residue that the note "Frame hygiene" describes. A sixth of a
hit's charge is left after the reset at typical, and its sign turns at the slow and fast corners.
The injected charge spreads from 113 to 205 aC over the corners, where the charge bench's
``inject_charge`` row holds it at typical only.

Long hit trains
---------------

``make trains`` fits the model at each corner through the model bench, then runs Poisson hit
trains of 160 aC hits on the model (``model/trains.py``, results in ``build/trains``). The
occupancy is the share of frames with at least one hit. Hits start either at the bench's phase,
1.0 ns after the clock edge, or at a phase drawn evenly over the frame. A hit late in a frame runs
on into the next one, and its charge after the clock edge is drained by the reset. The counting
efficiency is counts over hits, and counts over frames with hits shows how much of the loss is
pile-up. Every figure in this section comes from the model.

Counts per hit, 200,000 frames a case with hits and 1,000,000 frames without (``make trains``
at commit 565433d, model):

.. list-table::
   :header-rows: 1

   * - Occupancy
     - tt, bench phase
     - tt, random phase
     - ss_cold, bench phase
     - ss_cold, random phase
     - ff_hot, bench phase
     - ff_hot, random phase
   * - 1 %
     - 0.993
     - 0.677
     - 0.990
     - 0.461
     - 0.983
     - 0.721
   * - 2 %
     - 0.985
     - 0.652
     - 0.972
     - 0.475
     - 0.969
     - 0.726
   * - 5 %
     - 0.960
     - 0.652
     - 0.927
     - 0.457
     - 0.925
     - 0.713
   * - 10 %
     - 0.915
     - 0.618
     - 0.862
     - 0.451
     - 0.863
     - 0.686
   * - 20 %
     - 0.813
     - 0.564
     - 0.736
     - 0.408
     - 0.746
     - 0.619
   * - 50 %
     - 0.511
     - 0.407
     - 0.445
     - 0.310
     - 0.499
     - 0.465

With no hits, none of the 1,000,000 frames (5 ms) counted at any corner, so the noise count rate
is below 600 per second at 95 % confidence. The threshold is 6.8 times the model's rms noise at tt
and 6.5 times at ff_hot, and a Gaussian sample passes 6.5 times its rms with a probability of
4e-11.

Three losses show. A hit that starts late in a frame peaks after the next clock edge, where the
reset drains what is left of its charge, so at random phases a third of the hits at tt, more than
half at ss_cold and over a quarter at ff_hot are not counted even at 1 % occupancy. The second is
the burst: a hit in the frame after another starts on the reset's undershoot and often misses,
which takes the bench-phase efficiency at tt from 0.993 at 1 % to 0.915 at 10 %. The third is
pile-up, two hits in one frame counted once. At 50 % occupancy and the bench's phase, counts per
frame with hits are 0.708 at tt, 0.616 at ss_cold and 0.694 at ff_hot, against counts per hit of
0.511, 0.445 and 0.499.

Hit frames
----------

With ``+hit_frames`` the testbench runs ten idle frames, a lone hit, ten idle frames, a hit in each
of three consecutive frames and two idle frames, every hit ``phase_ns`` after its clock edge. For
each hit it prints whether its frame fired exactly once after the hit's start, the delay to the
first fire after the start (in its frame or later), and the peak of the shaper output from the
hit's start to the next edge. The fires in the idle frames are printed as ``idle_fires``, and
``+trace=1`` prints the shaper output at every step. ``model/frame_sweep.py`` runs it over the
frame's timing and time constants (note "Frame hygiene", section "Choosing the frame").

Limits of the model
-------------------

- The reset's own kick while the switch is closed (the CSA output rises about 9 mV at tt in the
  front-end deck of the model bench) is not modelled. It is over before a hit at the bench's phase starts, but a hit that starts inside the
  reset sees the model's drain alone.
- The discriminator is one pole with a fixed delay. It follows the five step delays of
  ``benches/model_disc.sp`` within 25 ps at tt (model bench at tt),
  and it does not model the pre-amplifier's limiting after a large overdrive. Its state is not
  reset between frames, so a hit in the frame after a fire starts from a pre-amplifier that has
  not returned to rest and fires about 0.2 ns sooner than a lone hit (frame sweep on the
  model at ss_cold, note "Frame hygiene"). Only the auto-zero ties it to the baseline.
- The noise is stationary. The reset's effect on the noise, which ``.noise`` cannot show either,
  is not in it.
- The model has no supply or temperature input. Each corner is a parameter set.

Planted fault
-------------

``tests/faults/inject_cap_doubled.patch`` sizes the injection capacitor with 1 fF/um2 in place of
the MIM's 2 fF/um2, so it is drawn 1.51 um square. The model bench's ``inject_ac`` follows it,
from 157.5 aC to 289.1 aC at tt (``signoff sim signoff/channel.toml model --corner tt`` on a
clone of commit 65bf4bb with the patch applied). The other parameters move less, because the
larger capacitor loads the CSA's input: the shaper's by up to 8 % and the reset residue from 0.152
to 0.127. The charge bench's ``inject_charge`` row catches it in the faults check (293.6 aC at
tt against 144 to 176 aC, ``signoff sim signoff/channel.toml charge --corner tt`` on a patched
copy).
