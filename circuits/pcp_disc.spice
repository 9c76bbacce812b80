* PRE-AMPLIFIER
.subckt pcp_disc_amp out_plus out_minus out common_sense tail reference cmfb vb vbp vbn vdda vssa

* A1 tail bias
* The tail sits near 0.24 V at tt (az_start bench, schematic), so its diode sees the same drain voltage:
* xtailcopy, one input device at the pair's density, holds the diode's drain at a copy of the tail.
xtailbias tail_gate vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtailcopy tail_gate vb tail_copy tail_copy sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xtaildiode tail_copy tail_gate vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ two units: tail bias and reference
xtail tail tail_gate vssa vssa sky130_fd_pr__nfet_01v8 w=112 l=2 nf=28 ad=32.5 as=32.5 pd=240 ps=240 $ 7 times the diode, 28 uA: twice the first cut's, for a pole near 450 MHz

* cascode gate
* tail copy, plus 0.16 V across the resistor, plus a cascode replica, leaves the pair 0.15 V
xrefsource reference vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, returns through the tail diode
xrefdiode reference reference ref_low vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode density
xrefmargin ref_low tail_copy vssa sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kohm

* CMFB
* output common mode held at the cascode gate voltage, near 1 V
xcmtail cm_tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, so the control side can reach 4 uA a side: with one, a sample at tt held A1's outputs at the tail
xcmref cmfb reference cm_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmsense vdda common_sense cm_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmdiode cmfb cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ 1.5 times the control pfets: 52 deg with the extracted core, with the range to auto-zero from cold (cmfb_loop, az_start)

* A2
xa2tail tail2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=31 ps=31 $ 24 uA
xa2plus mirror out_plus tail2 vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ gm/ID near 17
xa2minus out out_minus tail2 vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ gm/ID near 17
* half-size dummy with source and drain on out cancels the Miller load of xa2minus on A1
xa2neutral out out_plus out vssa sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
* mirror density close to that of the decision inverter's pfet at its trip, so out rests within 0.1 V of vb
xa2diode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2load out mirror vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2gain out mirror vssa sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm across the mirror, gain near 5.5

cwout out vssa 1f
.ends pcp_disc_amp

* DECISION
.subckt pcp_disc_decide in az_fb az_ref hit vdda vssa
* first inverter, the size of the vb replica: minimum length for speed, and four times the
* minimum width, because its mismatch against the replica divided by A1 x A2 sets most of
* the residual offset (offset bench on the schematic at tt: 4.6 mV at three sigma at minimum
* width, about 1 mV at four times)
xinvn decision in inv_n vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xinvp decision in inv_p vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
* always-on copies of the replica's power switches, so the trip matches vb
xinvnon inv_n vdda vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xinvpon inv_p vssa vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* second inverter, minimum size, a light load on the first
xsecondn fire decision vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsecondp fire decision vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* idle = neither phase asserted
xidlen1 idle az_fb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidlen2 idle az_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidlep1 idle_mid az_fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xidlep2 idle az_ref idle_mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hit = fire and idle
xgaten1 hit_b fire gate_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgaten2 gate_mid idle vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep1 hit_b fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgatep2 hit_b idle vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoutn hit hit_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutp hit hit_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clock gate and its wire

cwdecision decision vssa 0.5f
cwfire fire vssa 0.5f
.ends pcp_disc_decide

* DISCRIMINATOR
* The core (storage capacitors, their switches and A1's pair with its cascodes and loads) is drawn;
* the rest stays schematic with wire-load estimates.
.subckt pcp_disc inp vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda vssa hit
xcore inp vth az_fb az_fb_b az_ref az_ref_b vb amp_out tail reference vbp cmfb common out_plus out_minus
+ vdda vssa pcp_disc_core
xamp out_plus out_minus amp_out common tail reference cmfb vb vbp vbn vdda vssa pcp_disc_amp
xdecide amp_out az_fb az_ref hit vdda vssa pcp_disc_decide

* WIRE LOADS
* Routing from the core's edge to A2, the tail source and the decision. The core's own wiring,
* inp's included, comes from its extraction; the shaper's wire is on shaper_out in pcp_channel.
cwoutp out_plus vssa 1f
cwoutm out_minus vssa 1f
cwtail tail vssa 1f
cwfeedback amp_out vssa 1f
.ends pcp_disc
