Shaper capacitor does not band-limit the CSA
============================================

The plan counted on the 110 fF shaper capacitor to load the CSA output and so set its bandwidth.
Above about 100 MHz the shaper resistor (14 kohm) isolates that capacitor, and the CSA output then
sees only a few tens of femtofarads. The noise at the shaper output stayed flat to 300 MHz and
reached 1.16 mV rms at tt, threshold over noise 4.3 (development .noise run, schematic).

Part of the gap is the kit's noise model: a 0.15 um nfet shows about 10 nV/rtHz of white noise at
1.4 mS, roughly three times the value the plan assumed. We added 50 fF of MIM from the CSA output to
vssa, which closes the band near 200 MHz and brings the noise to 0.74 mV at tt. Larger values slowed
the reset loop until the reset no longer settled. The noise row is still short of 7; see the pending
list.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
