Half-width bias copies
======================

The tail bias and reference branches of the pre-amplifier were halved to 1 uA each with pfets of
half the unit's width (1/2 um), the tail diode halved and the tail made 14 times the diode. The
half-width pfets carry more than half a unit: the tail diode took 2.57 uA instead of 2 uA, and the
tail 32.7 uA. That is more than the fixed loads and the CMFB control side can give, so A1's outputs
sat at 0.1 V on the tail, A2 was off and no hit fired (disc_burst at tt).

The branches went back to unit pfets. Halving them again needs copies of the unit's own width, for
example 2/4 um, checked against the CMFB range at every corner.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
