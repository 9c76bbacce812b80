change of the discriminator's input offset across a 20 us hold

* Auto-zero as in the offset bench, then the trip point is found twice by the same slow
* triangle through the shaper's 14 kohm: once right after auto-zero and once at the end of
* a 20 us hold. The drift is the second trip point minus the first, referred to the input.
* Each ramp runs at 10 uV/ns from -4 mV to +4 mV and back, so the lag adds the same
* small error to both and cancels in the difference.
.param fb_end=20n ref_end=25n threshold=0
.param first=40n second=20.04u
.include $ROOT/benches/disc_phases.inc
.include $ROOT/circuits/pcp_disc.spice

vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 az_fb az_fb_b pcp_bias
vramp ramp 0 pwl(0 -4m {first} -4m {first+800n} 4m {first+1600n} -4m
+ {second} -4m {second+800n} 4m {second+1600n} -4m)
rshaper ramp inp 14k
cshaper inp 0 110f
xdisc inp vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda 0 hit pcp_disc
* clock-gate input of the controller
chit hit 0 5f

.save v(inp) v(hit)
* 1 ns steps resolve the 10 uV/ns ramp to 10 uV
.tran 1n {second+1700n}
.control
run
meas tran tfirst when v(hit)=0.9 rise=1 td=40n
meas tran tsecond when v(hit)=0.9 rise=1 td=20u
meas tran vfirst find v(inp) at=tfirst
meas tran vsecond find v(inp) at=tsecond
let first_mv = vfirst*1000
let drift_mv = (vsecond - vfirst)*1000
print first_mv drift_mv
.endc
.end
