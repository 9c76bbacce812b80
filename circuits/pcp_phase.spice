.subckt pcp_phase clk csa_hold inj_en az_fb_in az_ref_in rst rst_b clamp clamp_b inj inj_b azf azf_b azr azr_b
+ vbp vbn vdda vssa
* Logic devices are minimum size unless a comment says otherwise, to keep the switched charge down.

* WIDTH LOCK
* The sink's gate sits on a charge pump that holds the reset at a fixed share of the clock period.
* The pump steers xup into the gate while the start replica is low and into xdiode otherwise, and
* xdn draws from the gate all the time, so in lock the reset lasts about 0.21 of the period. A longer
* reset raises the gate and the stronger sink ends the next one sooner.
* The replica is the start gate with csa_hold tied off, so the loop keeps running through a hold.
xrap3 rap vssa vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as xap3
xrap1 replica clk rap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrap2 replica sense rap vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=2 ps=2 $ as xap2
xran1 replica clk ran vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xan1
xran2 ran sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xran3 replica vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off, for the drain load of xan3
xrbp replica_b replica vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbn replica_b replica vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcp replica_bb replica_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcn replica_bb replica_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xup1 pump vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, 2 uA at tt
xup2 pump vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xup3 pump vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trims the share to 0.21; its own trend is a tenth of the ratio's
xsteer sink_gate replica_bb pump vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so pump stays low enough for xup to stay saturated at ss_cold
xdump dump replica_b pump vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsteer
xdiode dump dump vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near the sink's gate level, so pump moves under 0.2 V at a switch-over
xdn1 sink_gate vbn down vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two bias units in series: 0.455 of a unit within 1 % at every corner
xdn2 down vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold sink_gate vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ with the sink's gate, locks to within 0.1 ns in eight frames from 0 V

* DELAY
* The clock charges the delay node through xrdelay, and its charge comes from the clock's driver.
* The time constant is several times the clock's low phase, so the node swings between about 0.4 and
* 1.4 V at tt. The lock holds the width to its share of the period whatever the duty cycle, as long
* as the clock's high phase is longer.
xrdelay clk delay vssa sky130_fd_pr__res_high_po w=0.35 l=180 $ 180 kohm, with xcdelay about 1 ns
xcdelay delay vssa sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ 5 fF, above the sense gate and the resistor's end

* SENSE
* sense is set high while the clock is low. With the clock high the sink pulls it down once the hvt
* pfet can no longer carry the sink's current, and xsnap completes the fall.
* The clock switch stays below the sink. Above it, the sink's node would rest at ground and take a
* share of sense at every edge, which ends the reset far too early at ss_cold.
xpre sense clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense sense delay vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt: the lock sets the sink's current, so the threshold only moves the sink's gate level
xsink sense sink_gate sink vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its gate settles at 0.7 to 0.8 V at every corner, where xup stays saturated
xsnap sense sense_b sink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkon sink clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbp sense_b sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbn sense_b sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULSE
* start = !((clk & sense) | csa_hold) is low from the clock edge until sense falls
xap3 ap csa_hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ wide and next to the supply, so ap stays at vdda and start rises through one device
xap1 start clk ap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap2 start sense ap vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=2 ps=2 $ wider than minimum; xrap2 copies it, so the lock times this gate
xan1 start clk an vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ starts the reset at the clock edge
xan2 an sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan3 start csa_hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAP
xtp tap start vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn tap start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET DRIVERS
* rst rises fast at the clock edge and falls through a resistor, so the channel charge leaves while
* the switch still conducts. rst_b is the mirror image from the tap.
xrp rst start vdda vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=2 ps=2 $ a narrower pull-up leaves more residue after a large hit
xrn rst_pull start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrr rst_pull rst vssa sky130_fd_pr__res_high_po w=0.35 l=15 $ about 185 ps fall at tt
xqp rst_b_pull tap vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ rst_b crosses half supply with rst
xqr rst_b_pull rst_b vssa sky130_fd_pr__res_high_po w=0.35 l=5 $ balances the release against rst: longer lowers the excursion at ff_hot and raises it at ss_cold
xqn rst_b tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CLAMP DRIVERS
* The clamp closes with the reset, and its pull-down waits for rst_b to pass an lvt threshold, so it
* can only open after the reset. clamp_b waits for the reset's pull-down to turn on. Its gate is
* rst_pull rather than rst, because rst is slow and clamp_b would then cross half supply late.
xcp clamp start vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcr clamp clamp_pull vssa sky130_fd_pr__res_high_po w=0.35 l=8 $ fall time
xcn1 clamp_pull start clamp_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 clamp_stack rst_b vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, to open soon after rst_b rises
xkp1 clamp_b_stack tap vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp2 clamp_b_pull rst_pull clamp_b_stack vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr clamp_b_pull clamp_b vssa sky130_fd_pr__res_high_po w=0.35 l=2 $ clamp_b crosses half supply with clamp
xkn clamp_b tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INJECTION EDGE
* inj_b = !((clamp_b & inj_en) | inj) falls as clamp_b rises and stays low while inj is high.
* inj = !(clamp | !inj_en | inj_b) rises once inj_b is low and clamp has fallen through the weak
* stack's threshold, well below half supply. At the next edge inj falls with clamp, and inj_b rises
* only after that, so the pair never overlaps. Both wait for the clamp's complement, because a pair
* driven from the reset's own start switched the vtest side while the reset switch still conducted
* and lost a quarter of the injected charge at ff_hot.
xgp inj_en_b inj_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn inj_en_b inj_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp1 bp clamp_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2 bp inj_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp3 inj_b inj bp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn1 inj_b clamp_b bn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn2 bn inj_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn3 inj_b inj vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp1 jp1 inj_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp2 jp2 inj_b jp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp3 inj clamp jp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjn1 inj clamp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
xsp1 sp in_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
xsp2 set out_b sp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn1 set in_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 set out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear = !(in | out)
xcp1 cp in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
xcp2 clear out cp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn1 clear in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 clear out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFERS
xs1p set_b set vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n set_b set vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p out set_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 5 fF of switch gates in 50 ps
xs2n out set_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1p clear_b clear vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1n clear_b clear vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p out_b clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2n out_b clear_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pcp_phase_nonoverlap
