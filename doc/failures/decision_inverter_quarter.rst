Decision inverter at a quarter of its current
=============================================

The first decision inverter rests near its trip point and draws 27 uA at tt with a hit every frame,
the largest part of the discriminator after A1 (power bench). The inverter and its replica in the
bias went from 1.68/3.36 um at 0.15 um to 0.84/1.68 um at 0.3 um, the same gate area for the same
mismatch at a quarter of the drive. The decision chain fell to 4.0 uA and the channel to 324 uW, but
the typed-in burst at ss_cold fired its lone hit 4.35 ns after its start and missed the second
(disc_burst), and in the power bench at tt the logic drew 2.7 uA instead of 15.8 uA, so hits were no longer counted. The inverter's output edge into the second
inverter is on the delay path once its current is that low.

The change was not kept; the power row stays open (doc/power.rst).

Every figure in this note comes from `signoff sim` runs of the design as it stood then, with the
discriminator core extracted and the rest schematic, of the benches it names or of working copies of
them that are not kept.
