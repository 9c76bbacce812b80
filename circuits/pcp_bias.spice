.subckt pcp_bias vbp vbn vb vdda vssa vb_on vb_on_b

* CONSTANT-GM CORE
* unit devices, so every consumer mirrors these exactly
xmn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet, 2 uA at tt
xmp1 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet
xmp2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet
* four units in the degenerated side, K = 4
xmn2a vbp vbn source vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2b vbp vbn source vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c vbp vbn source vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2d vbp vbn source vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 source vssa vssa sky130_fd_pr__res_high_po w=0.35 l=42 $ about 43 kohm, sets 2 uA at tt

* START-UP
* x is high only while vbn sits near ground, and then pulls vbp down to turn the pfets on.
* Without it the core stays at a few pA after a ramp from 0 V.
xms1 x vbn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, 50 nA at tt once running
xms2 x vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, holds x low at any corner
xms3 vbp x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up kick

* BIAS DECOUPLING
xcn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, rolls the core noise off above a few MHz
xcp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BASELINE REPLICA
* exact copy of the discriminator's first decision inverter, input tied to output.
* It draws about 45 uA at its trip, so it is powered only while vb_on (the feedback phase of
* auto-zero) is high: vb is read by the plates only then, and xcb holds it between refreshes.
xmvn vb vb replica_n vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmvp vb vb replica_p vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmvnon replica_n vb_on vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, and copied in the decision inverter, so its drop is matched
xmvpon replica_p vb_on_b vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ wide, as the nfet switch
xcb vb vssa sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pF, at least 2 pF at the low-cap corner

.ends pcp_bias
