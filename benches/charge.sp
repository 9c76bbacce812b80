injected charge and reset pedestal of the charge amplifier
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
* CSA held in reset until 12 ns as after power-up. Injection in frame 10 and a reference charge in
* frame 15, each measured against the idle frame before it and after enough idle frames that both start
* from the same state of the shaper, whose relaxation current loads the CSA for several frames. The
* reference is 160.2 aC in 100 ps at the injection edge's time at typical (phase bench), so both see
* the same shaping. A 200 aC diode hit in frame 17 is followed by the idle frame 18, whose pedestal is
* the residue of the large hit's reset.
.param inject_edge=1.62n
vhold hold_source 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
rhold hold_source csa_hold 1k
vinj_en inj_en_source 0 pwl(0 0 50.3n 0 50.4n {vdd} 55.3n {vdd} 55.4n 0)
rinj_en inj_en_source inj_en 1k
ireference in 0 pulse(0 1.602u {75n + inject_edge - 40p} 20p 20p 80p 1)
ilarge in 0 pulse(0 111.2n {85n + hit_phase} 50p 50p 1.75n 1)

.tran 20p 96n
.save v(out) v(rst)
.control
run
meas tran idle_before_injection find v(out) at=49.8n
meas tran injected find v(out) at=54.8n
meas tran idle_before_hit find v(out) at=74.8n
meas tran reference find v(out) at=79.8n
meas tran held find v(out) when v(rst)=1.6 fall=1 td=70n
meas tran after_large find v(out) at=94.8n
meas tran held_after_large find v(out) when v(rst)=1.6 fall=1 td=90n
let reference_charge = 1.602u * 100p
let step = reference - idle_before_hit
let inject_ac = reference_charge * (injected - idle_before_injection) / step * 1e18
let pedestal_ac = reference_charge * (idle_before_hit - held) / step * 1e18
let pedestal_large_ac = reference_charge * (after_large - held_after_large) / step * 1e18
let step_mv = step * 1000
print step_mv inject_ac pedestal_ac pedestal_large_ac
.endc
.end
