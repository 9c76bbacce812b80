charge amplifier loop gain in integration and in reset
.include $ROOT/benches/common.inc
.include $ROOT/circuits/pcp_disc.spice
vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 vdda 0 pcp_bias
von on 0 {vdd}

* Each shaper drives the discriminator in its counting state, both auto-zero phases open.
vthreshold vth 0 {vth}

* The loop is broken at the CSA input. Each mode has two copies: in one the input is driven through
* 1 uF and the output is loaded as in the channel (forward gain), in the other the output is driven
* and the input sees the amplifier (feedback). A noiseless 1 Gohm resistor across each copy sets its
* operating point; it acts only below 1 kHz.
vac drive 0 dc 0 ac 1

* INTEGRATION
xforward in_f out_f 0 on vbp vbn vdda 0 pcp_csa
xshaper_f out_f shaper_f 0 on 0 pcp_shaper
xdisc_f shaper_f vth 0 on 0 on vb vbp vbn vdda 0 hit_f pcp_disc
cdiode_f in_f 0 50f
rop_f in_f out_f 1g noisy=0
cdrive_f drive in_f 1u

xfeedback in_b out_b 0 on vbp vbn vdda 0 pcp_csa
xshaper_b out_b shaper_b 0 on 0 pcp_shaper
xdisc_b shaper_b vth 0 on 0 on vb vbp vbn vdda 0 hit_b pcp_disc
cdiode_b in_b 0 50f
rop_b in_b out_b 1g noisy=0
cdrive_b drive out_b 1u

* RESET
* The shaper's clamp is held with the reset.
* The switch is bilateral, so the forward copy keeps its own switch open and an external copy of the
* reset switch loads its output to AC ground instead; otherwise the drive would reach the output through
* the switch and the loop would read as unity at every frequency.
xforward_r in_fr out_fr 0 on vbp vbn vdda 0 pcp_csa
xswitch_fr out_fr on sink_fr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
csink_fr sink_fr 0 1u
rop_fr in_fr out_fr 1g noisy=0
xshaper_fr out_fr shaper_fr on 0 0 pcp_shaper
xdisc_fr shaper_fr vth 0 on 0 on vb vbp vbn vdda 0 hit_fr pcp_disc
cdiode_fr in_fr 0 50f
cdrive_fr drive in_fr 1u

xfeedback_r in_br out_br on 0 vbp vbn vdda 0 pcp_csa
xshaper_br out_br shaper_br on 0 0 pcp_shaper
xdisc_br shaper_br vth 0 on 0 on vb vbp vbn vdda 0 hit_br pcp_disc
cdiode_br in_br 0 50f
cdrive_br drive out_br 1u

.ac dec 40 100k 100g
.control
run
let loop = -v(out_f) * v(in_b) / v(out_b)
let loop_r = -v(out_fr) * v(in_br) / v(out_br)
let gain = abs(loop)
let gain_r = abs(loop_r)
let phase = 180 + cph(loop) * 180 / pi
let phase_r = 180 + cph(loop_r) * 180 / pi
meas ac crossover when gain=1 fall=last
meas ac crossover_r when gain_r=1 fall=last
meas ac margin find phase when gain=1 fall=last
meas ac margin_r find phase_r when gain_r=1 fall=last
let integrate_margin_deg = margin
let reset_margin_deg = margin_r
let phase_margin_deg = min(margin, margin_r)
print integrate_margin_deg reset_margin_deg phase_margin_deg
.endc
.end
