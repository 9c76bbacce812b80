Reset dummy switched late
=========================

rst_b was an inverter driven from rst. Because rst falls slowly, rst_b crossed the dummy's threshold
about 80 ps after the reset switch had opened. In that gap the switch's charge sat on the CSA input
alone, the CSA amplified it, and every frame showed a spike of 5 to 9 mV at the shaper output about
0.8 ns after the clock edge, above the threshold (hits bench at tt).

rst_b now has its own fast gates driven from the pulse node, so it rises while rst is still falling.
The release transient became a dip of the non-firing sign, and the dummy length was then set on the
charge bench (-5 aC at tt).

Every figure in this note comes from `signoff sim` runs on the schematic of the design as it stood
then, of the benches it names or of working copies of them that are not kept.
