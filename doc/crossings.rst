Crossings
=========

The corners of CI take process, supply and temperature together (slow, 1.71 V and 0 C; fast, 1.89 V
and 70 C). The specification's ranges also allow the crossings below, where a block can fail that
passes at both corners. ``make crossings`` runs each block's shortest bench, and the whole channel's
``hits``, ``inject`` and ``inject_exit`` benches, once at every crossing (``signoff/crossings/run.sh``
with ``signoff/crossings/crossings.toml``) and writes ``build/crossings/summary.txt``. It is not
part of CI. The channel's rows hold at the crossings as at the corners, so the run judges them there
too. ``inject_charge`` and ``threshold_half_peak`` are held at tt only, and their figures below are
for information.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.71 V
     - 70 C
     - nominal
   * - ff_hot_low
     - ff
     - 1.71 V
     - 70 C
     - nominal
   * - ff_cold_high
     - ff
     - 1.89 V
     - 0 C
     - nominal
   * - ss_rc_low
     - ss
     - 1.71 V
     - 0 C
     - low R, low C
   * - ff_rc_high
     - ff
     - 1.89 V
     - 70 C
     - high R, high C

Results
-------

One run of ``make crossings`` at commit ecc9746, schematic front end and phase generator with the
extracted discriminator core. Limits are the specification's and the project's rows. Misses are in
bold.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_rc_low
     - ff_rc_high
   * - csa_loop, integrating margin (45 deg)
     - 107.4
     - 117.0
     - **no value**
     - 108.5
     - **no value**
   * - csa_loop, reset margin (45 deg)
     - 69.0
     - 122.5
     - **no value**
     - 52.1
     - **no value**
   * - charge, injected charge (aC, row at tt only)
     - 159.0
     - 160.3
     - 161.3
     - 120.4
     - 209.6
   * - charge, idle pedestal (aC)
     - 16.6
     - 11.8
     - 4.6
     - 34.6
     - -4.5
   * - charge, pedestal after 200 aC (20 aC)
     - 4.9
     - 1.0
     - -2.1
     - **32.0**
     - **-23.9**
   * - noise, threshold over noise (7)
     - **5.85**
     - **6.30**
     - **6.82**
     - **6.22**
     - **6.55**
   * - frame_hygiene, worst excursion (0.5 mV)
     - **1.11**
     - **1.38**
     - **1.13**
     - **2.47**
     - **3.17**
   * - frame_hygiene, CSA drift after 200 aC (1.2 mV)
     - **1.46**
     - **1.41**
     - 0.90
     - 0.52
     - **1.72**
   * - disc_burst, worst delay (ns)
     - 3.75
     - 3.60
     - 3.46
     - 3.56
     - 3.75
   * - az_loop, phase margin (45 deg)
     - 80.9
     - 83.6
     - 79.3
     - 76.6
     - 84.5
   * - cmfb_loop, phase margin (45 deg)
     - 55.2
     - 54.8
     - 49.5
     - 54.9
     - 53.1
   * - phase, reset end (ns)
     - 1.24
     - 1.22
     - 1.21
     - 1.23
     - 1.25
   * - phase, clamp end (ns)
     - 1.36
     - 1.29
     - 1.27
     - 1.36
     - 1.30
   * - phase, reset end eight frames after start-up (ns)
     - 1.25
     - 1.24
     - 1.25
     - 1.24
     - 1.35
   * - startup, settling after a 1 us ramp (us)
     - 1.08
     - 1.07
     - 1.04
     - 0.86
     - 1.25
   * - ctrl, count error
     - 0
     - 0
     - 0
     - 0
     - 0
   * - hits, lone hit's fires in its frame (1)
     - 1
     - 1
     - 1
     - 1
     - **0**
   * - hits, wrong burst frames (0)
     - 0
     - 0
     - 0
     - 0
     - **1**
   * - hits, worst delay (4 ns)
     - 3.15
     - 3.17
     - 3.20
     - 2.55
     - **4.12**
   * - hits, fires in idle frames (0)
     - 0
     - 0
     - 0
     - 0
     - **2**
   * - hits, threshold over lone peak (row at tt only)
     - 0.475
     - 0.518
     - 0.554
     - 0.443
     - 0.616
   * - inject, count with injections (32)
     - 32
     - 32
     - 32
     - 32
     - 32
   * - inject, count without (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - inject_exit, count with injections (32)
     - 32
     - 32
     - 32
     - 32
     - 32
   * - inject_exit, count after test mode (0)
     - 0
     - 0
     - 0
     - 0
     - 0

What holds at every crossing: the bias starts, the phase generator keeps its order and ends the
reset 1.21 to 1.25 ns after the edge, the logic counts, the discriminator fires the typed-in burst,
the auto-zero and CMFB loops have at least 49 deg, and the whole channel counts 32 injections and
nothing after them in test mode, also when ``test_en`` falls with ``vtest`` held. The lone hit and
the burst fire once in their frames within 4 ns at four crossings.

The misses are:

- At ff_rc_high the lone hit fires 3.72 ns after its start, after the next edge, so its frame has no
  fire and the next has one, and the third burst hit fires 4.12 ns after its start. The reset's
  release leaves the shaper 2.8 mV low at the hit's start, and the discriminator is slower there.
  Three recorded attempts did not mend it (the failure note on the reset width at the crossings),
  and it is listed as ``crossing_hits``.
- The CSA's reset loop has no crossover of its gain in the csa_loop bench's sweep at ff_cold_high and
  ff_rc_high, so the bench prints no margin there, and a missing figure is a failure. It is listed
  as ``crossing_csa_reset``.
- The pedestal after a 200 aC hit is +32.0 aC at ss_rc_low and -23.9 aC at ff_rc_high against 20 aC.
  It is the reset trace of the ``pedestal_after_large`` row and is listed as ``crossing_pedestal``.
- Threshold over noise is 5.85 to 6.82, as at the corners (``threshold_snr``).
- ``frame_hygiene`` misses at every crossing, worst at ff_rc_high (3.17 mV), and ``reset_residue`` at
  ss_hot_low, ff_hot_low and ff_rc_high (up to 1.72 mV). Both rows are listed for the corners.

The injected charge moves with the capacitor corner (120 aC with low capacitance, 210 aC with high),
because the test step is a voltage on a MIM capacitor while the bench's reference is a current.
