Load mirror with unlike fingers gave half its current
=====================================================

The CSA load (W=20 um in four fingers, L=1 um) was mirrored from a single 0.42 um wide diode at the
same length, a 1:48 ratio. It delivered about 45 uA instead of 96 uA at tt. The narrow reference
device has a different threshold from the 5 um fingers, which the kit's binned models reproduce.

The load is now 25 fingers of exactly the reference device (W=2 um, L=2 um), and the reference runs at
4 uA from two unit sinks. The CSA draws 104 uA at tt.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
