Baseline replica current
========================

A minimum-length replica inverter four times the minimum width, with its input tied to its
output, draws about 49 uA at its trip (disc_burst bench at tt), and the channel's power rose to
471 uW at tt (power bench).

vb is read by the storage plates only while az_fb is asserted, and the 2.3 pF capacitor holds it
between refreshes, so the replica is now powered through two wide switches only during the feedback
phase. The decision inverter carries copies of the same switches, always on, so its trip still
matches vb: without them vb sat 28 mV below the trip and the hit delay grew by 0.13 ns.

The channel still draws 393 uW at tt, mostly because A1's current was doubled for speed, and the
power row stays open.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
