noise at the shaper output during a frame
.include $ROOT/benches/common.inc
vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 vdda 0 pcp_bias

* FRONT END IN ITS COUNTING STATE
* ngspice has no periodic noise analysis, so the frame is taken as the reset switch held open. A noiseless
* 1 Gohm resistor across the CSA stands for the reset that sets its operating point; it acts only below
* 40 kHz, far under the 1 MHz start of the integral.
xcsa in out rst rst_b vbp vbn vdda 0 pcp_csa
xinject in vtest inj inj_b 0 pcp_inject
xshaper out shaper_out 0 pcp_shaper
cdiode in 0 50f
* discriminator input: 1 pF IOS capacitor into the pre-amplifier's gate and switch junctions
cdisc shaper_out 0 25f
rop in out 1g noisy=0
vrst rst 0 0
vrst_b rst_b 0 {vdd}
vinj inj 0 0
vinj_b inj_b 0 {vdd}
vvtest vtest 0 {vtest}

* NOISE INPUT
* .noise needs an input source; this one drives nothing
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1

.noise v(shaper_out) vdummy dec 20 1meg 10g
.control
run
setplot noise2
let noise_mv = onoise_total * 1000
let snr = @vvth_value[dc] / onoise_total
print noise_mv snr
.endc

* threshold, for the ratio
vvth_value vth_value 0 {vth}
rvth_value vth_value 0 1meg
.end
