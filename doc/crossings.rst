Crossings
=========

The corners of CI take process, supply and temperature together (slow, 1.71 V and 0 C; fast, 1.89 V
and 70 C). The specification's ranges also allow the crossings below, where a block can fail that
passes at both corners. ``make crossings`` runs each block's shortest bench once at every crossing
(``signoff/crossings/run.sh`` with ``signoff/crossings/crossings.toml``) and writes
``build/crossings/summary.txt``. It is not part of CI.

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

One run of ``make crossings`` at commit 3c7c140, schematic front end with the extracted
discriminator core. Limits are the specification's and the project's rows; a figure without a row is
printed for information.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_rc_low
     - ff_rc_high
   * - csa_loop, integrating margin (45 deg)
     - 112.2
     - 120.7
     - no value
     - 112.2
     - no value
   * - csa_loop, reset margin (45 deg)
     - 54.9
     - 107.3
     - no value
     - **41.8**
     - no value
   * - charge, injected charge (aC, row at tt only)
     - 158.7
     - 169.8
     - 160.4
     - 120.0
     - 206.1
   * - charge, pedestal after 200 aC (20 aC)
     - 0.0
     - **-92.0**
     - **-20.4**
     - **-81.2**
     - **-53.5**
   * - noise, threshold over noise (7)
     - **6.37**
     - **6.87**
     - 7.44
     - **6.77**
     - 7.14
   * - frame_hygiene, worst excursion (0.5 mV)
     - **17.1**
     - **15.3**
     - **11.5**
     - **57.6**
     - **12.6**
   * - disc_burst, worst delay (ns)
     - 3.87
     - 3.72
     - 3.58
     - 3.65
     - 3.87
   * - az_loop, phase margin (45 deg)
     - 80.7
     - 83.6
     - 79.2
     - 76.5
     - 84.5
   * - cmfb_loop, phase margin (45 deg)
     - **43.1**
     - **44.6**
     - **41.0**
     - **44.4**
     - **43.7**
   * - phase, reset end (ns)
     - 0.78
     - 0.55
     - 0.51
     - 0.77
     - 0.54
   * - startup, settling after a 1 us ramp (us)
     - 1.08
     - 1.07
     - 1.04
     - 0.86
     - 1.26
   * - ctrl, count error
     - 0
     - 0
     - 0
     - 0
     - 0

Misses in bold. Every block works at every crossing: the bias starts, the phase generator keeps its
order, the logic counts and the discriminator fires the typed-in burst. The misses are:

- The CMFB loop's phase margin is 41 to 44.6 deg at every crossing, against 45 deg, while it is 49 to
  51 deg at the three corners on the schematic core, with the crossover near 90 MHz in every case.
  On the extracted core it then missed at the corners too, and the CMFB diode was widened
  (doc/failures/cmfb_margin_extracted.rst, 52 to 54 deg at the corners). The crossings were not run
  again after that change, so the case stays listed in ``signoff/pending`` as ``crossing_cmfb``.
- The CSA's reset loop has 41.8 deg at ss_rc_low, and at ff_cold_high and ff_rc_high the bench finds
  no crossover of the reset loop's gain in its sweep, so it prints no figure. A missing figure is a
  failure, and the case is listed as ``crossing_csa_reset``.
- The pedestal after a 200 aC hit reaches -92 aC, of the non-firing sign, at ff_hot_low. It is the
  same trace of the reset as the ``pedestal_after_large`` row (doc/frame_hygiene.rst) and is listed
  with it as ``crossing_pedestal``.
- Threshold over noise is 6.4 to 6.9 at three crossings, as at the corners (``threshold_snr``).
- The frame hygiene row misses everywhere, worst at ss_rc_low (57.6 mV after a 200 aC hit).

The injected charge moves with the capacitor corner (120 aC with low capacitance, 206 aC with high),
because the test step is a voltage on a MIM capacitor while the reference of the bench is a current.
The row holds it at typical only.
