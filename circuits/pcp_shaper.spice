.subckt pcp_shaper in out vssa

xcs out in sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4 $ 220 fF, four times the discriminator's input, so little of the step is lost
xrs out vssa vssa sky130_fd_pr__res_high_po w=0.35 l=14.5 $ 14 kohm, tau_s near 4 ns: the clamp, not the resistor, restores the baseline each frame

.ends pcp_shaper
