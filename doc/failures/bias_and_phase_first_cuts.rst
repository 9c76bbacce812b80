Bias start-up and one-shot first cuts
=====================================

- Weak start-up. The first start-up device pushed current from vbp into vbn, limited to about
  0.15 uA by body effect and the vbn diode. At ss_cold with a 100 us ramp the currents stayed 5 % out
  until 8.3 us after the supply reached 90 %. The start-up device now pulls vbp to vssa directly.
- Oversized starving devices. Unit-length starving devices (W=4 L=2) loaded the delay node and kicked
  vbn on every edge. The pulse was 1.3 ns wide and the block drew 27 uW. Small short devices now hang
  on RC-filtered copies of vbn and vbp (100 kohm, 0.2 pF).
- Charge sharing. With the starving device on the source side, the delay node dropped 0.9 V when the
  clock rose and no pulse came out. The starving device now sits on the output side.
- Slow reset end at ss_cold. Ending the reset at a pfet threshold made ss_cold end 1.5 times later than
  tt (0.96 ns). The delayed edge now ends it at an nfet threshold.

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
