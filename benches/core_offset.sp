trip point of the discriminator after auto-zero, drawn core in its own configuration

* The offset bench's deck: four frames of az_fb, az_ref one more, then a 10 uV/ns ramp
* from -4 mV through the shaper's 14 kohm. Only the core is a listed cell here, so the
* bias block and the discriminator's parent come in by include.
.param fb_end=20n ref_end=25n threshold=0
.param ramp_start=40n ramp_end=840n
.include $ROOT/benches/disc_phases.inc
.include $ROOT/circuits/pcp_disc.spice
.include $ROOT/circuits/pcp_bias.spice

vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 az_fb az_fb_b pcp_bias
vramp ramp 0 pwl(0 -4m {ramp_start} -4m {ramp_end} 4m)
rshaper ramp inp 14k
cshaper inp 0 110f
xdisc inp vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda 0 hit pcp_disc
* clock-gate input of the controller
chit hit 0 5f

.save v(inp) v(hit)
.tran 20p {ramp_end}
.control
run
meas tran tfire when v(hit)=0.9 rise=1 td=40n
meas tran vfire find v(inp) at=tfire
let offset_mv = vfire*1000
print offset_mv
.endc
.end
