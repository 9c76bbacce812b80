.subckt pcp_csa in out rst rst_b vbp vbn vdda vssa

* INPUT AND CASCODES
xin n1 in vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=2.16 as=2.88 pd=31.2 ps=41.6 $ Cgs near a third of the diode's 50 fF, least noise at 100 uA
xcn out vcn n1 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=1.44 as=1.44 pd=17.2 ps=17.2 $ its pole sits far above the loop's crossover
xcp out vssa n2 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=24.6 ps=24.6 $ gate on vssa; small so its own noise stays off the output
xld n2 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=2 nf=25 ad=7.25 as=7.83 pd=75.1 ps=81.0 $ 25 fingers of the mirror's own 2 um, 100 uA at 0.35 V overdrive to keep its noise low

* BAND LIMIT
xcl out vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, the shaper's capacitor alone leaves the noise band open above 300 MHz

* FEEDBACK AND RESET
xcf in out sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5.2 fF with its perimeter; 160 aC settles to 27 mV, about 21 mV by the frame's end
xrs in rst out vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: at ss_cold a standard switch has 0.2 V of drive at the input's 0.76 V
xdm in rst_b in vssa sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.175 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trimmed on the idle frame at tt and ff_hot

* LOAD MIRROR
xpd vpl vpl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the load at 4 uA
xpn1 vpl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xpn2 vpl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink

xrpl vpl vpg vssa sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm with the load's gate, a 3 MHz pole on the mirror's noise

* CASCODE GATE
xcnd vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Vgs near 1.1 V at 2 uA leaves 0.3 V on the input device for its output resistance
xccn vcn vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF holds vcn against the output's swing through the cascode's Cgd
xcnp vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source

.ends pcp_csa
