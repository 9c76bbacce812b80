Phase generator sink above its clock switch
===========================================

In the phase generator the clock switch (xsinkon) sits below the sink. While the clock is low the
node between them follows sense up to about 0.7 V, so the precharge pfet charges the sink's
gate-to-source capacitance as well as sense at every frame. At tt the precharge took 3.8 uA of the
19.0 uA that the phase generator drew in the phase bench, the largest share of any device.

We moved the switch above the sink, so that the sink's node rests at ground. The sense path then
drew 2.4 uA in place of about 4.3 uA, and the whole generator 29.6 uW at tt with a 2 um sink.
The timing could not be held.

- The sink's node now takes a share of sense at the clock edge. Sense stepped down from 1.8 V to
  about 1.35 V at tt before the hvt pfet could hold it, and further at ss_cold, where the hvt pfet
  is weakest. With a 2 um sink, sense fell at ss_cold before start had reached ground, start only
  dipped to about 0.65 V, and no reset pulse was made.
- With a 1.2 um sink the reset ended 1.62 ns after the edge at tt and 1.49 ns at ss_cold. With a
  0.84 um hvt pfet and a 2 um sink it ended at 1.43 and 1.23 ns. The slow corner now ends first,
  the opposite of the trend that the delay resistor and the hvt threshold are balanced for.
- A standard-threshold sense pfet with a 2 um sink ended the reset at 1.46, 1.34 and 1.43 ns (tt,
  ss_cold, ff_hot), and a 3 um sink gave no pulse at ss_cold again.

The switch stays below the sink. Every figure in this note comes from ngspice runs on the schematic
of working copies of the phase bench, made by ``signoff sim signoff/channel.toml phase --corner C``
with the phase generator replaced, which are not kept.
