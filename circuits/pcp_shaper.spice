.subckt pcp_shaper in out clamp clamp_b vssa

xcs out in sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27 $ 110 fF; with the node's 75 fF and 14 kohm, tau_s near 2.6 ns
xrs out vssa vssa sky130_fd_pr__res_high_po w=0.35 l=14.5 $ 14 kohm, returns to vssa, where the threshold is stored

* CLAMP
* Held with the CSA's reset, so the capacitor follows the CSA's return and the CR keeps nothing of the
* last frame.
xcl out clamp vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ node within 0.3 mV of vssa 1 ns after a 200 aC hit's reset at tt, 1.3 mV at ss_cold
xcd out clamp_b out vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half size; its width is not trimmed yet

.ends pcp_shaper
