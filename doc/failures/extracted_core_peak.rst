Extracted core lowers the lone-hit peak
=======================================

With the drawn core extracted in the channel benches, the lone hit at the shaper output (inp) is
smaller than with the core's schematic. On the present front end (shaper 110 fF with 14 kohm) the
hits bench at tt gives 9.31 mV on the schematic and 8.44 mV with the core extracted, and the
extracted channel misses the burst, delay, threshold and idle rows that the schematic meets or
nearly meets. The first cut of this note saw the same effect on an earlier front end, where the
peak fell from 5.69 mV to 3.50 mV.

Cause
-----

The loss comes from the wiring capacitance of the core on both plates of the inp storage
capacitor. In the first drawing the metal3 bottom plate was on inp and put 9.9 fF from inp to
vssa, and the plus plate had about 10 fF more to vssa, the tail and the minus plate. The
parasitic-free core, tried in working copies of the extracted deck on the earlier front end,
brought the peak back to within 2 % of the schematic.

Note that the plus plate floats while the channel counts, because the inner T-switch is open. A
capacitance Cp on plus therefore loads inp through the 1 pF in series, as Cp times
(1 pF / (1 pF + Cp)) squared. For any plate load below 100 fF more than 80 % of it reaches inp, so
the gate side is almost as costly as inp itself. The 1 % figure for the gate side holds only for the
signal division onto A1's gate.

Turned capacitors
-----------------

Both storage capacitors were turned so that the metal3 bottom plate is on the inner plate (plus,
minus) and the top plate is on the outer node (inp, minus_outer). The inner-plate wires now run on
metal3 from the pair to the bottom plate, equal on both sides, and the outer nodes reach the top
plate by a 3 um riser on metal4 from their switch. The T-switches and the capacitors keep their
mirrored drawing. In the schematic only the terminal order of the two MIM instances was swapped,
because c0 of sky130_fd_pr__cap_mim_m3_1 is the top plate.

The wiring capacitance from the `pex` step of `signoff run signoff/disc_core.toml`, with the plate
to plate term left out, was:

=============  ==============  ==============  =====================================
Net            First drawing   Turned          Largest terms after the turn
=============  ==============  ==============  =====================================
inp            11.9 fF         4.4 fF          vssa 3.3 fF, minus_outer 0.8 fF
plus           9.8 fF          17.5 fF         vssa 10.1 fF, tail 2.2 fF, minus 2.1 fF
minus_outer    11.7 fF         4.3 fF          vssa 2.9 fF, inp 0.8 fF
minus          10.3 fF         17.9 fF         vssa 10.1 fF, tail 2.5 fF, plus 2.1 fF
=============  ==============  ==============  =====================================

The coupling from inp to the common line fell from 0.80 fF to 0.13 fF, and its only switching
neighbour is the gate of its own reset switch (az_ref, 0.13 fF). The sign-off run passed with DRC clean, LVS
matched and core_offset at -0.010 mV (tt), 0.021 mV (ss_cold) and -0.012 mV (ff_hot).

Results
-------

As the series path predicts, the turn moved the capacitance from inp to plus without lowering the
load on inp. The hits bench at tt gave:

=====================  ===========  ========================  =================
Figure                 Schematic    Extracted, first drawing  Extracted, turned
=====================  ===========  ========================  =================
lone-hit peak          9.31 mV      8.44 mV                   8.45 mV
threshold over peak    0.473        0.522                     0.521
lone-hit fires         1            1                         1
burst frames wrong     0            1                         1
worst delay            3.62 ns      4.23 ns                   4.22 ns
idle fires             0            1                         1
=====================  ===========  ========================  =================

The noise bench at tt, which runs on the schematic, gave 0.614 mV of noise, a 7.80 mV peak and a
threshold over noise of 7.17 (ENC 12.6 aC rms).

The turn is kept because it leaves inp with a short, quiet riser and costs nothing. To recover the
peak the wiring and substrate capacitance on the plates themselves must come down, or the front
end and threshold must be set with the extracted core as their load. A bottom plate higher above
the substrate (sky130_fd_pr__cap_mim_m3_2) would lower the largest term and has not been tried.

The planted fault that checks this drawing now takes az_ref_b on metal 2 under the minus
capacitor (tests/faults/disc_core_route_under_cap.patch). The old metal 5 route over the capacitor
couples to the driven top plate since the turn, so it would no longer be seen. The new fault was
caught by the copy of the autozero_from_cold row, at 3.36 to 3.80 mV against 0.02 to 0.58 mV for
the clean core.

Runs
----

Every figure above is from runs at tt unless stated, on the extracted core unless marked
schematic:

- first drawing: `signoff sim signoff/channel.toml hits --corner tt` at commit 3980549
- turned: `signoff run signoff/disc_core.toml`, then `signoff sim signoff/channel.toml hits
  --corner tt` at commit b9370de, and the same with `--schematic`
- noise: `signoff sim signoff/channel.toml noise --corner tt` at commit b9370de (schematic)
- fault: `signoff run` of a one-row copy of the channel's fault table with `--only faults` at
  commit bc8d206, all three corners
