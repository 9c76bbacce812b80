noise at the shaper output during a frame
.include $ROOT/benches/common.inc
.include $ROOT/circuits/pcp_disc.spice
vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 vdda 0 pcp_bias

* FRONT END IN ITS COUNTING STATE
* ngspice has no periodic noise analysis, so the frame is taken as the reset switch held open. A noiseless
* 1 Gohm resistor across the CSA stands for the reset that sets its operating point; it acts only below
* 40 kHz, far under the 1 MHz start of the integral.
xcsa in out rst rst_b vbp vbn vdda 0 pcp_csa
xinject in vtest inj inj_b 0 pcp_inject
xshaper out shaper_out 0 vdda 0 pcp_shaper
cdiode in 0 50f
* one 160 aC hit for the transient that scales the noise to charge
ihit in 0 pulse(0 89n 1n 50p 50p 1.75n 1)
rop in out 1g noisy=0
vrst rst 0 0
vrst_b rst_b 0 {vdd}
vinj inj 0 0
vinj_b inj_b 0 {vdd}
vvtest vtest 0 {vtest}

* DISCRIMINATOR IN ITS COUNTING STATE
* the shaper's real load: the non-inverting storage capacitor into A1, both auto-zero phases open
xdisc shaper_out vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda 0 hit pcp_disc
vazfb az_fb 0 0
vazfbb az_fb_b 0 {vdd}
vazref az_ref 0 0
vazrefb az_ref_b 0 {vdd}
vthreshold vth 0 {vth}
chit hit 0 5f

* NOISE INPUT
* .noise needs an input source; this one drives nothing
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1

* The summary count makes ngspice integrate every device's contribution, written out for the shares.
.noise v(shaper_out) vdummy dec 20 1meg 10g 1000
.control
run
setplot noise2
let noise_mv = onoise_total * 1000
let snr = @vthreshold[dc] / onoise_total
print noise_mv snr
print all > noise_summary.txt

* DENSITY
* The summary keeps one point of the spectrum, so the density comes from a second run without it.
noise v(shaper_out) vdummy dec 20 1meg 10g
setplot noise3
wrdata noise_density.txt onoise_spectrum

* EQUIVALENT NOISE CHARGE
* The same front end from its operating point, with one 160 aC hit; the reset is not modelled, so the
* peak is that of a clean frame.
tran 20p 10n
meas tran peak max v(shaper_out) from=1n to=10n
let peak_mv = peak * 1000
let enc_ac = 160 * noise2.onoise_total / peak
print peak_mv enc_ac
.endc
.end
