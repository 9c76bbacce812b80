bias start-up from a supply ramp
.param ramp_us=1

* SUPPLY
* ramps from 0 V through the supply's own resistance, with no initial operating point
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdda 10
vsense_bias vdda vdda_bias 0
xbias vbp vbn vb vdda_bias 0 vdda_bias 0 pcp_bias

* UNIT MIRRORS
xmn sense_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
rn vdda drain_n 10k
vsense_n drain_n sense_n 0
xmp sense_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_p sense_p 0 0

* CONSUMER GATES
* CSA load (50 pfet units), discriminator and phase generator tails (24 nfet units)
xload_p load_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
rload_p load_p 0 2k
xload_n load_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
rload_n vdda load_n 2k
* discriminator plates and wiring on vb
cload_b vb 0 100f

* deck parameters, read back in the control section
vramp ramp 0 {ramp_us}
rramp ramp 0 1meg
vfull full 0 {vdd}
rfull full 0 1meg

.save v(vdda) i(vsense_n) i(vsense_p) i(vsense_bias) v(vb) v(ramp) v(full)

.control
op
let stop = (v(ramp) + 20) * 1u
let step = v(ramp) * 1n + 2n
let level = 0.9 * v(full)
set stop = "$&stop"
set step = "$&step"
set level = "$&level"
tran $step $stop uic

* SUPPLY AT 90 PERCENT
let reach = (v(vdda) ge $level) * time + (v(vdda) lt $level) * $stop
let supply_90_us = vecmin(reach) * 1e6

* LAST EXIT FROM THE 5 PERCENT BAND
let current_n = i(vsense_n)
let current_p = i(vsense_p)
let baseline = v(vb)
let last = length(time) - 1
let late_n = vecmax((abs(current_n / current_n[last] - 1) gt 0.05) * time)
let late_p = vecmax((abs(current_p / current_p[last] - 1) gt 0.05) * time)
let late_b = vecmax((abs(baseline / baseline[last] - 1) gt 0.05) * time)
let late = late_n
if late_p gt late
  let late = late_p
end
if late_b gt late
  let late = late_b
end
let settle_us = late * 1e6 - supply_90_us
if settle_us lt 0
  let settle_us = 0
end

let unit_n_ua = current_n[last] * 1e6
let unit_p_ua = current_p[last] * 1e6
let baseline_v = baseline[last]
let bias_ua = i(vsense_bias)[last] * 1e6
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "baseline_v = $&baseline_v"
echo "bias_ua = $&bias_ua"
echo "supply_90_us = $&supply_90_us"
echo "settle_us = $&settle_us"
.endc
.end
