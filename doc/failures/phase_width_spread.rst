Reset width spread of the new phase generator
=============================================

The new frame asks for the reset to end 1.10 to 1.25 ns after the clock edge, within 10 % over tt,
ss_cold and ff_hot with the real loads. The kit's corners move res_high_po by +9 % and -10 % and
the MIM capacitor by +14 % and -13 % (ss_cold and ff_hot against tt, with temperature), so a plain
RC delay spreads by more than half before any logic is added. We tried the following before the
hvt sense with a bias sink that is now in the circuit.

- RC into a balanced inverter. A delay node precharged while the clock was low and discharged
  through 100 kohm and 5 fF crossed half supply 678 ps after the edge at tt, 892 ps at ss_cold and
  507 ps at ff_hot, and the inverter after it added more at ss_cold. The node and the inverter's
  crowbar current drew about 6 uA alone.
- Plain inverter with an hvt pull-up on the RC node. With a strong nfet the inverter trips near the
  nfet's threshold, so the end time followed the RC and the nfet: 0.63, 0.89 and 0.46 ns (tt,
  ss_cold, ff_hot). A long nfet only moved the trip point without changing the trend (1.25, 1.58
  and 1.04 ns).
- hvt sense with a bias sink on a node that settles every frame (40 to 110 kohm). The sense node
  droops slowly while the hvt pfet is in triode, and the sink's current is lowest at ss_cold, so
  the droop, the snap and the gate after it were slowest there. The end time spread by 50 to 60 %
  (1.20, 1.55 and 0.95 ns with 45 kohm).

The fix is a delay resistor long enough that the node does not settle within a frame (180 kohm),
with a sink of about 18 uA that trips the hvt pfet while it still carries a large current. The trip
point then moves with the hvt threshold and the supply strongly enough to cancel the slower RC and
logic at ss_cold. The sink's width sets the width. The node's swing depends on the clock's period
and duty cycle, so a 4 ns frame will change the width.

Every figure in this note comes from ngspice runs of working copies of the phase bench with the
schematic of every block, which are not kept. The present figures are in the note on the phase
generator's misses.
