.subckt pcp_inject in vtest inj inj_b vssa

xci in far sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 $ 3 fF with vtest near 53 mV, tracks the feedback MIM over corners
xsv far inj_b vtest vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes vtest, about 50 mV, with full overdrive
xsg far inj vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the far plate down by vtest

.ends pcp_inject
