Reset loop diverged with the wider band limit
=============================================

With the CSA's band limit raised from 50 fF to 160 fF for noise (shaper 220 fF with 14 kohm, CSA at
116 uA), the channel miscounted at tt: the lone hit did not fire, two burst frames were wrong and idle
frames fired (hits bench), and the charge bench read -564 aC for an injection. The CSA output swung
between about 0.06 V and 1.5 V on alternate frames in the ``frame_hygiene`` bench.

The reset settles the CSA as a diode-connected stage with a time constant of its total load over gm.
With 160 fF more on the output it no longer settled in the 0.55 ns reset, and the input's remaining
error came back at the output multiplied by (Cin + Cf)/Cf, about 17, so the residue of one frame set
a larger one of the opposite sign in the next. A narrower pfet cascode did not change it; band limits
of 80, 100 and 120 fF converged but alternated above 100 fF.

The band limit, the load, the cascode and the shaper went back to the first cut's sizes. The noise
row loses the gain it had on ``.noise`` alone (doc/noise.rst).

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
