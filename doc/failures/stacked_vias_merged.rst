Two vias merged into one long via
=================================

With the cascodes centred at 7.0 um from the axis, the cascode's output column and the third
load column (6.99 um) each dropped a via onto the out_minus line. The two 0.15 um cuts, 0.01 um
apart, merged into one 0.16 um cut, which the KLayout deck flags as a via longer than allowed
(via.1a_b), at both sides.

The cascodes now sit at 7.5 um from the axis, so the two drops are 0.51 um apart. The same run
flagged a 0.07 um met1 notch between a plate wire's landing via and the gate line next to it; the
landing's met1 is now as wide as the via's own pad.

Both findings come from `signoff run signoff/disc_core.toml --only drc,lvs` on the first drawing.
