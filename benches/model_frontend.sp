front end step response for the channel model
.include $ROOT/benches/common.inc
.include $ROOT/benches/block.inc
.include $ROOT/circuits/pcp_disc.spice

* FRONT END
xphase clk csa_hold inj_en 0 0 rst rst_b clamp clamp_b inj inj_b azf azf_b azr azr_b vbp vbn vdda 0 pcp_phase
xcsa in out rst rst_b vbp vbn vdda 0 pcp_csa
xinject in vtest inj inj_b 0 pcp_inject
xshaper out shaper_out clamp clamp_b 0 pcp_shaper
cdiode in 0 50f
vvtest vtest_source 0 {vtest}
rvtest vtest_source vtest 50

* DISCRIMINATOR AS THE SHAPER'S LOAD
xdisc shaper_out vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda 0 hit pcp_disc
vazfb az_fb 0 0
vazfbb az_fb_b 0 {vdd}
vazref az_ref 0 0
vazrefb az_ref_b 0 {vdd}
vthreshold vth 0 {vth}
chit hit 0 5f

* FRAMES
* Held in reset until 12 ns. Idle frames 35 and 55 ns are the references for the injection in frame
* 40 ns and the 160 aC hit in frame 60 ns; frames 65 and 70 ns show what the reset leaves of the hit.
vhold hold_source 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
rhold hold_source csa_hold 1k
vinj_en inj_en_source 0 pwl(0 0 40.3n 0 40.4n {vdd} 45.3n {vdd} 45.4n 0)
rinj_en inj_en_source inj_en 1k
ihit in 0 pulse(0 89n {60n + hit_phase} 50p 50p 1.75n 1)

.tran 10p 75n
.save v(out) v(shaper_out) v(rst) v(clk) v(clamp)
.control
run
wrdata frontend.txt v(out) v(shaper_out) v(rst) v(clk) v(clamp)
.endc
.end
