phase margin of the discriminator's common-mode feedback loop

* The discriminator is assembled from its own blocks as in pcp_disc, in auto-zero with
* the 1 pF plates, and the common-mode loop is cut between the resistive sense
* (common) and the error amplifier's gate (sense).
.include $ROOT/circuits/pcp_disc.spice
vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 az_fb az_fb_b pcp_bias

* PHASES AND SOURCES
vazfb az_fb 0 {vdd}
vazfbb az_fb_b 0 0
vazref az_ref 0 {vdd}
vazrefb az_ref_b 0 0
vthreshold vth 0 0
rshaper inp 0 14k
cshaper inp 0 110f

* DISCRIMINATOR WITH THE CUT
xcore inp vth az_fb az_fb_b az_ref az_ref_b vb amp_out tail reference vbp cmfb common out_plus out_minus
+ vdda 0 pcp_disc_core
xamp out_plus out_minus amp_out sense tail reference cmfb vb vbp vbn vdda 0 pcp_disc_amp
xdecide amp_out az_fb az_ref hit vdda 0 pcp_disc_decide
chit hit 0 5f

* TIAN PROBE
* series voltage probe from the driving node to the driven node, current probe into the
* driving node, one AC run each; the loop gain is positive at DC for negative feedback
vprobe common sense dc 0 ac 0
iprobe 0 common dc 0 ac 0

.control
alter vprobe acmag=1
ac dec 50 1e4 1e11
let vu = v(common)
let iu = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1e4 1e11
let loop = -1/(1-1/(2*(ac1.iu*v(common)-ac1.vu*i(vprobe))+ac1.vu+i(vprobe)))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_mag at=1e4
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossover_deg find loop_deg at=crossover_hz
let phase_margin_deg = 180 + crossover_deg
print dc_gain crossover_hz phase_margin_deg
.endc
.end
