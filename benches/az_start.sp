first auto-zero after power-up, with the storage plates starting at 0 V

* The controller holds az_fb and az_ref while rst_n is low, and rst_n stays low for at least
* 200 ns after the bias settles; then the usual four frames of az_fb and one of az_ref follow.
* Both inner plates start at 0 V, as after power-up, so the loop must charge them to vb.
* The trip point is then found by the slow ramp of the offset bench.
.param fb_end=220n ref_end=225n threshold=0
.param ramp_start=240n ramp_end=1040n
.include $ROOT/benches/disc_phases.inc
.include $ROOT/circuits/pcp_disc.spice

vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 az_fb az_fb_b pcp_bias
vramp ramp 0 pwl(0 -4m {ramp_start} -4m {ramp_end} 4m)
rshaper ramp inp 14k
cshaper inp 0 110f
xdisc inp vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda 0 hit pcp_disc
* clock-gate input of the controller
chit hit 0 5f
.ic v(xdisc.xcore.minus)=0 v(xdisc.xcore.plus)=0

.save v(inp) v(hit)
.tran 20p {ramp_end}
.control
run
meas tran tfire when v(hit)=0.9 rise=1 td=240n
meas tran vfire find v(inp) at=tfire
let offset_mv = vfire*1000
print offset_mv
.endc
.end
