phase generator timing and power

* SUPPLIES
* The bias has its own source, so the phase generator's current is measured alone.
vphase vdda 0 {vdd}
vbias vdda_bias 0 {vdd}
xbias vbp vbn vb vdda_bias 0 vdda_bias 0 pcp_bias
cbaseline vb 0 100f

* INPUTS
* 200 MHz clock with 100 ps edges through 50 ohm, and controls through a logic cell's output resistance
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclock clock_source clk 50
vhold hold_source 0 0
rhold hold_source csa_hold 1k
venable enable_source 0 {vdd}
renable enable_source inj_en 1k
* both auto-zero controls rise and fall once, before the measured frames
vfb fb_source 0 pwl(0 0 2.2n 0 2.3n {vdd} 6.2n {vdd} 6.3n 0)
rfb fb_source az_fb_in 1k
vref ref_source 0 pwl(0 0 2.2n 0 2.3n {vdd} 7.2n {vdd} 7.3n 0)
rref ref_source az_ref_in 1k

xdut clk csa_hold inj_en az_fb_in az_ref_in rst rst_b inj inj_b azf azf_b azr azr_b vbp vbn vdda 0
+ pcp_phase

* LOADS
* The reset driver drives the CSA's own switch and dummy, with the CSA on the bias supply
xcsa csa_in csa_out rst rst_b vbp vbn vdda_bias 0 pcp_csa
cdiode csa_in 0 50f
xshaper csa_out shaper_out 0 pcp_shaper
cdisc shaper_out 0 25f
cwire_rst rst 0 2f
cwire_rst_b rst_b 0 2f
* injector switch gates
cinj inj 0 1f
cinj_b inj_b 0 1f
* discriminator switch gates
cazf azf 0 5f
cazf_b azf_b 0 5f
cazr azr 0 5f
cazr_b azr_b 0 5f

vfull full 0 {vdd}
rfull full 0 1meg

.save v(full) v(clk) v(rst) v(rst_b) v(inj) v(inj_b) v(azf) v(azf_b) v(azr) v(azr_b) i(vphase)

.tran 2p 31n

.control
run
let half = v(full)[0] / 2
set half = "$&half"

* frame 4 and the return of its injection in frame 5
meas tran clock_edge when v(clk)=$half rise=4
meas tran rst_rise when v(rst)=$half rise=4
meas tran rst_fall when v(rst)=$half fall=4
meas tran inj_rise when v(inj)=$half rise=4
meas tran next_rise when v(rst)=$half rise=5
meas tran next_fall when v(rst)=$half fall=5
let after = rst_fall + 1n
set after = "$&after"
meas tran inj_fall when v(inj)=$half fall=1 td=$after
let high = 0.9 * v(full)[0]
let low = 0.1 * v(full)[0]
set high = "$&high"
set low = "$&low"
meas tran fall_start when v(rst)=$high fall=4
meas tran fall_stop when v(rst)=$low fall=4
let reset_fall_ps = (fall_stop - fall_start) * 1e12
let reset_width_ns = (rst_fall - rst_rise) * 1e9
let reset_end_ns = (rst_fall - clock_edge) * 1e9
let inject_gap_ns = (inj_rise - rst_fall) * 1e9
let inject_return_ok = (inj_fall gt next_rise) * (inj_fall lt next_fall)

* auto-zero pairs, each true edge against its complement
meas tran fb_b_fall when v(azf_b)=$half fall=1
meas tran fb_rise when v(azf)=$half rise=1
meas tran fb_fall when v(azf)=$half fall=1
meas tran fb_b_rise when v(azf_b)=$half rise=1
meas tran ref_b_fall when v(azr_b)=$half fall=1
meas tran ref_rise when v(azr)=$half rise=1
meas tran ref_fall when v(azr)=$half fall=1
meas tran ref_b_rise when v(azr_b)=$half rise=1
let gaps = vector(4)
let gaps[0] = fb_rise - fb_b_fall
let gaps[1] = fb_b_rise - fb_fall
let gaps[2] = ref_rise - ref_b_fall
let gaps[3] = ref_b_rise - ref_fall
let az_gap_ns = vecmin(gaps) * 1e9

* injector pair in frame 5, inj_b falling before inj rises and inj falling before inj_b rises
meas tran pair_b_fall when v(inj_b)=$half fall=1 td=$after
meas tran pair_rise when v(inj)=$half rise=1 td=$after
meas tran pair_b_rise when v(inj_b)=$half rise=1 td=$after
let pair = vector(2)
let pair[0] = pair_rise - pair_b_fall
let pair[1] = pair_b_rise - inj_fall
let inject_pair_gap_ns = vecmin(pair) * 1e9

* four whole frames after the auto-zero edges
meas tran supply_current avg i(vphase) from=10.5n to=30.5n
let power_uw = -supply_current * v(full)[0] * 1e6

echo "reset_width_ns = $&reset_width_ns"
echo "reset_end_ns = $&reset_end_ns"
echo "reset_fall_ps = $&reset_fall_ps"
echo "inject_gap_ns = $&inject_gap_ns"
echo "inject_return_ok = $&inject_return_ok"
echo "inject_pair_gap_ns = $&inject_pair_gap_ns"
echo "az_gap_ns = $&az_gap_ns"
echo "power_uw = $&power_uw"
.endc
.end
