.subckt pcp_phase clk csa_hold inj_en az_fb_in az_ref_in rst rst_b inj inj_b azf azf_b azr azr_b
+ vbp vbn vdda vssa
* Logic devices are minimum size unless a comment says otherwise, to keep the switched charge down.

* LOCAL BIAS
* The starving devices kick their gates at every edge, so they hang on filtered copies of vbn and vbp.
* This keeps the kick (about 10 mV locally) out of the CSA and discriminator, which share vbn and vbp.
xrbn vbn vbn_local vssa sky130_fd_pr__res_high_po w=0.35 l=100    ; about 100 kohm
xcbn vbn_local vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10          ; 0.2 pF, 20 ns with the resistor
xrbp vbp vbp_local vssa sky130_fd_pr__res_high_po w=0.35 l=100
xcbp vbp_local vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RESET ONE-SHOT
* dn is clk inverted, and falls a bias-referenced delay after clk rises
xdp dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xds dn vbn_local dtail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16    ; about 14 uA, sets the reset width
xdn dtail clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SHARPEN THE DELAYED EDGE
xd2p d2 dn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n d2 dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p d3 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n d3 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULSE
* a = !(clk & d3) is low from the clock edge until the delayed edge arrives
xap1 a clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap2 a d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan1 a clk an vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xan2 an d3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhp hold_b csa_hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn hold_b csa_hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET DRIVERS
* rst = !(a & hold_b): full swing and flat for the whole pulse. Its long series pull-down slows the fall
* to about 150 ps, which cuts the switch's charge injection.
xrp1 rst a vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58       ; rises in 50 ps into 6 fF
xrp2 rst hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn1 rst a rn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42          ; slow fall
xrn2 rn hold_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rst_b = a & hold_b through its own fast gates. It must rise while rst is still falling, so that the
* dummy takes up its charge at the same moment as the switch lets its own go; driven from rst it came
* about 80 ps late and the CSA amplified the gap into a spike of several millivolts at the shaper.
xqp1 rstbn a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp2 rstbn hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn1 rstbn a qn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqn2 qn hold_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbp rst_b rstbn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; rises in about 40 ps
xbn rst_b rstbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INJECTION EDGE
* inj_b = !(rst_b & inj_en) falls after the reset ends, and inj = !(rst | !inj_en | inj_b) rises only after
* inj_b has fallen. On the return inj falls with rst and inj_b rises after rst_b falls, so the pair never
* overlaps on either edge.
xgp inj_en_b inj_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn inj_en_b inj_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp1 inj_b rst_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp2 inj_b inj_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn1 inj_b rst_b kn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 kn inj_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp1 jp1 inj_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp2 jp2 inj_b jp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp3 inj rst jp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjn1 inj rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjn2 inj inj_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjn3 inj inj_en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* AUTO-ZERO PHASES
xfb az_fb_in azf azf_b vdda vssa pcp_phase_nonoverlap
xref az_ref_in azr azr_b vdda vssa pcp_phase_nonoverlap

.ends pcp_phase

* Break-before-make buffer. Each output rises only after the other has fallen through a NOR threshold,
* so a series switch and the switch that parks its node never conduct together.
.subckt pcp_phase_nonoverlap in out out_b vdda vssa
xip in_b in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin in_b in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set = !(in_b | out_b)
xsp1 sp in_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; series pair
xsp2 set out_b sp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn1 set in_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 set out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear = !(in | out)
xcp1 cp in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      ; series pair
xcp2 clear out cp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn1 clear in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 clear out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFERS
xs1p set_b set vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n set_b set vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p out set_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      ; 5 fF of switch gates in 50 ps
xs2n out set_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1p clear_b clear vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1n clear_b clear vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p out_b clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2n out_b clear_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pcp_phase_nonoverlap
