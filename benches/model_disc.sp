discriminator delay against overdrive for the channel model

* Auto-zero as in the offset bench, then steps of 0.5 to 8 mV over the threshold, each held 8 ns and
* followed by 7 ns at the baseline. The 1 kohm source keeps the steps' edges near 50 ps at the input.
.param fb_end=20n ref_end=25n threshold={vth}
.include $ROOT/benches/common.inc
.include $ROOT/benches/disc_phases.inc
.include $ROOT/circuits/pcp_disc.spice

vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 az_fb az_fb_b pcp_bias
vstep step 0 pwl(0 0
+ 40n 0 40.05n {vth+0.5m} 48n {vth+0.5m} 48.05n 0
+ 55n 0 55.05n {vth+1m} 63n {vth+1m} 63.05n 0
+ 70n 0 70.05n {vth+2m} 78n {vth+2m} 78.05n 0
+ 85n 0 85.05n {vth+4m} 93n {vth+4m} 93.05n 0
+ 100n 0 100.05n {vth+8m} 108n {vth+8m} 108.05n 0)
rstep step inp 1k
xdisc inp vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda 0 hit pcp_disc
* clock-gate input of the controller
chit hit 0 5f

.save v(inp) v(hit)
.tran 10p 115n
.control
run
wrdata disc.txt v(inp) v(hit)
let vth_mv = @vthreshold[dc] * 1000
print vth_mv
.endc
.end
