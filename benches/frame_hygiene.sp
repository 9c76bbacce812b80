shaper output in idle frames after each kind of frame
.include $ROOT/benches/common.inc
.include $ROOT/circuits/pcp_disc.spice

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 azf azf_b pcp_bias

* CLOCK
* 100 ps edges through 50 ohm; rising edges cross half supply at one period, two periods, ...
vclock clock_source 0 pulse(0 {vdd} {period - 50p} 100p 100p {period / 2 - 100p} {period})
rclock clock_source clk 50

* CONTROLS
* Through a logic cell's output resistance, each changing 0.3 ns after an edge as the controller's do.
* Auto-zero from power-up with the CSA held in reset, as in the controller's sequence, then counting
* from the 35 ns edge. inj_en is high for the frame of the 85 ns edge only.
vfb fb_source 0 pwl(0 {vdd} 20.3n {vdd} 20.4n 0)
rfb fb_source az_fb 1k
vref ref_source 0 pwl(0 {vdd} 25.3n {vdd} 25.4n 0)
rref ref_source az_ref 1k
vhold hold_source 0 pwl(0 {vdd} 30.3n {vdd} 30.4n 0)
rhold hold_source csa_hold 1k
vinj_en inj_en_source 0 pwl(0 0 85.3n 0 85.4n {vdd} 90.3n {vdd} 90.4n 0)
rinj_en inj_en_source inj_en 1k
vthreshold threshold_source 0 {vth}
rthreshold threshold_source vth 1k
vvtest vtest_source 0 {vtest}
rvtest vtest_source vtest 50

* FRONT END
xphase clk csa_hold inj_en az_fb az_ref rst rst_b clamp clamp_b inj inj_b azf azf_b azr azr_b vbp vbn vdda 0 pcp_phase
xcsa in csa_out rst rst_b vbp vbn vdda 0 pcp_csa
xinject in vtest inj inj_b 0 pcp_inject
xshaper csa_out shaper_out clamp clamp_b 0 pcp_shaper
xdisc shaper_out vth azf azf_b azr azr_b vb vbp vbn vdda 0 hit pcp_disc
cdiode in 0 50f
chit hit 0 5f

* WIRE LOADS
* as in the channel's top level
cw_in in 0 3f
cw_csa_out csa_out 0 2f
cw_shaper_out shaper_out 0 2f
cw_rst rst 0 2f
cw_rst_b rst_b 0 2f
cw_clamp clamp 0 2f
cw_clamp_b clamp_b 0 2f
cw_inj inj 0 1f
cw_inj_b inj_b 0 1f
cw_azf azf 0 4f
cw_azf_b azf_b 0 4f
cw_azr azr 0 4f
cw_azr_b azr_b 0 4f
cw_vb vb 0 4f

* HITS
* 160.2 aC in frame 14 and 200 aC in frame 20, at the hit phase
ihit in 0 pulse(0 89n {70n + hit_phase} 50p 50p 1.75n 1)
ihit_large in 0 pulse(0 111.2n {100n + hit_phase} 50p 50p 1.75n 1)

.tran 10p 110n
.save v(shaper_out) v(csa_out) v(in) v(rst)
.control
run
wrdata wave.txt v(shaper_out) v(csa_out) v(in) v(rst)
.endc
.end
