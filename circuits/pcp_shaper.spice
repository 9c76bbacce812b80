.subckt pcp_shaper in out vssa

xcs out in sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27 $ 110 fF, with the CSA it sets tau_a near 1.5 ns
xrs out vssa vssa sky130_fd_pr__res_high_po w=0.35 l=14.5 $ 14 kohm, tau_s near 1.5 ns; returns to vssa, where the threshold is stored

.ends pcp_shaper
