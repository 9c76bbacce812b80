.subckt pcp_csa in out rst rst_b vbp vbn vdda vssa

* INPUT AND CASCODES
xin n1 in vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=2.16 as=2.88 pd=31.2 ps=41.6 $ Cgs near a third of the diode's 50 fF, least noise at 100 uA
xcn out vcn n1 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=1.44 as=1.44 pd=17.2 ps=17.2 $ its pole sits far above the loop's crossover
xcp out vssa n2 n2 sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=6.96 pd=73.8 ps=73.8 $ bulk on its source and three times the first cut's width: n2 near 1.15 V leaves the load 0.5 V
xld n2 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=58 l=4 nf=29 ad=8.41 as=8.99 pd=87.1 ps=93.0 $ 29 fingers of the mirror's own 2/4 um, 116 uA; 0.4 V of overdrive keeps its noise low

* BAND LIMIT
xcl out vssa sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ 160 fF: closes the CSA's noise band near 70 MHz, tau_a near 2 ns

* FEEDBACK AND RESET
xcf in out sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5 fF, 32 mV for 160 aC
xrs in rst out vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles the input inside a 0.4 ns reset
xdm in rst_b in vssa sky130_fd_pr__nfet_01v8 w=1 l=0.175 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy, 17 % long so the residue has the non-firing sign (charge bench)

* LOAD MIRROR
xpd vpl vpl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the load at 4 uA
xpn1 vpl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xpn2 vpl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink

xrpl vpl vpg vssa sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm with the load's gate, a 3 MHz pole on the mirror's noise

* CASCODE GATE
xcnd vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Vgs near 1.1 V at 2 uA leaves 0.3 V on the input device for its output resistance
xccn vcn vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF holds vcn against the output swing and rolls its bias noise off near 4 MHz
xcnp vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source

.ends pcp_csa
