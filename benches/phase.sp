phase generator timing and power with its real loads
.include $ROOT/benches/common.inc
.include $ROOT/circuits/pcp_disc.spice

* SUPPLIES
* The loads and the bias have their own source, so the phase generator's current is measured alone.
vphase vdda 0 {vdd}
vloads vdda_loads 0 {vdd}
xbias vbp vbn vb vdda_loads 0 vdda_loads 0 pcp_bias

* INPUTS
* 200 MHz clock with 100 ps edges through 50 ohm, and controls through a logic cell's output resistance.
* csa_hold is high for the frame of the 76 ns edge only, after the measured frames.
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclock clock_source clk 50
vhold hold_source 0 pwl(0 0 76.3n 0 76.4n {vdd} 81.3n {vdd} 81.4n 0)
rhold hold_source csa_hold 1k
venable enable_source 0 {vdd}
renable enable_source inj_en 1k
* both auto-zero controls rise and fall once, before the measured frames
vfb fb_source 0 pwl(0 0 2.2n 0 2.3n {vdd} 6.2n {vdd} 6.3n 0)
rfb fb_source az_fb_in 1k
vref ref_source 0 pwl(0 0 2.2n 0 2.3n {vdd} 7.2n {vdd} 7.3n 0)
rref ref_source az_ref_in 1k

xdut clk csa_hold inj_en az_fb_in az_ref_in rst rst_b clamp clamp_b inj inj_b azf azf_b azr azr_b
+ vbp vbn vdda 0 pcp_phase

* FRONT END
* The switch gates drive their own devices: the CSA's reset switch and both dummies, the shaper's
* clamp and dummy, and the injector's switches.
xcsa csa_in csa_out rst rst_b vbp vbn vdda_loads 0 pcp_csa
xinject csa_in vtest inj inj_b 0 pcp_inject
xshaper csa_out shaper_out clamp clamp_b 0 pcp_shaper
cdiode csa_in 0 50f
vvtest vtest_source 0 {vtest}
rvtest vtest_source vtest 50

* DISCRIMINATOR IN ITS COUNTING STATE
* the shaper's real load, with both auto-zero phases open
xdisc shaper_out vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda_loads 0 hit pcp_disc
vazfb az_fb 0 0
vazfbb az_fb_b 0 {vdd}
vazref az_ref 0 0
vazrefb az_ref_b 0 {vdd}
vthreshold vth 0 {vth}
chit hit 0 5f

* WIRE LOADS
* as in the channel's top level
cw_in csa_in 0 3f
cw_csa_out csa_out 0 2f
cw_shaper_out shaper_out 0 2f
cw_rst rst 0 2f
cw_rst_b rst_b 0 2f
cw_clamp clamp 0 2f
cw_clamp_b clamp_b 0 2f
cw_inj inj 0 1f
cw_inj_b inj_b 0 1f

* AUTO-ZERO LOADS
* discriminator switch gates
cazf azf 0 5f
cazf_b azf_b 0 5f
cazr azr 0 5f
cazr_b azr_b 0 5f

vfull full 0 {vdd}
rfull full 0 1meg

.save v(full) v(clk) v(csa_hold) v(rst) v(rst_b) v(clamp) v(clamp_b) v(inj) v(inj_b) v(azf) v(azf_b)
+ v(azr) v(azr_b) v(shaper_out) i(vphase)

.tran 2p 86n

.control
run
let half = v(full)[0] / 2
let high = 0.9 * v(full)[0]
let low = 0.1 * v(full)[0]
set half = "$&half"
set high = "$&high"
set low = "$&low"

* RESET AND CLAMP
* The width lock starts from its gate at 0 V and settles within about eight frames, so the frame of
* the 66 ns edge is measured, with the next edge for the injection's return. The 41 ns edge shows
* how far the lock has come by the eighth frame.
meas tran early_edge when v(clk)=$half rise=9
let early_before = early_edge - 0.2n
set early_before = "$&early_before"
meas tran early_fall when v(rst)=$half fall=1 td=$early_before
let reset_end_early_ns = (early_fall - early_edge) * 1e9
meas tran clock_edge when v(clk)=$half rise=14
let before = clock_edge - 0.2n
set before = "$&before"
meas tran rst_rise when v(rst)=$half rise=1 td=$before
meas tran rst_fall when v(rst)=$half fall=1 td=$before
meas tran rst_fall_start when v(rst)=$high fall=1 td=$before
meas tran rst_fall_stop when v(rst)=$low fall=1 td=$before
meas tran rst_b_rise when v(rst_b)=$half rise=1 td=$before
meas tran clamp_fall when v(clamp)=$half fall=1 td=$before
meas tran clamp_fall_start when v(clamp)=$high fall=1 td=$before
meas tran clamp_fall_stop when v(clamp)=$low fall=1 td=$before
meas tran clamp_b_rise when v(clamp_b)=$half rise=1 td=$before
let reset_start_ns = (rst_rise - clock_edge) * 1e9
let reset_end_ns = (rst_fall - clock_edge) * 1e9
let reset_width_ns = (rst_fall - rst_rise) * 1e9
let reset_fall_ps = (rst_fall_stop - rst_fall_start) * 1e12
let clamp_end_ns = (clamp_fall - clock_edge) * 1e9
let clamp_gap_ns = (clamp_fall - rst_fall) * 1e9
let clamp_fall_ps = (clamp_fall_stop - clamp_fall_start) * 1e12
let rst_b_skew_ps = (rst_b_rise - rst_fall) * 1e12
let clamp_b_skew_ps = (clamp_b_rise - clamp_fall) * 1e12

* INJECTION
* inj_b falls before inj rises, and at the next edge inj falls inside the reset before inj_b rises
let after = rst_fall + 1n
set after = "$&after"
meas tran inj_b_fall when v(inj_b)=$half fall=1 td=$before
meas tran inj_rise when v(inj)=$half rise=1 td=$before
meas tran next_rise when v(rst)=$half rise=1 td=$after
meas tran next_fall when v(rst)=$half fall=1 td=$after
meas tran inj_fall when v(inj)=$half fall=1 td=$after
meas tran inj_b_rise when v(inj_b)=$half rise=1 td=$after
let inject_gap_ns = (inj_rise - clamp_fall) * 1e9
let inject_return_ok = (inj_fall gt next_rise) * (inj_fall lt next_fall)
let pair = vector(2)
let pair[0] = inj_rise - inj_b_fall
let pair[1] = inj_b_rise - inj_fall
let inject_pair_gap_ns = vecmin(pair) * 1e9

* HOLD
* Through the frame of the 76 ns edge rst and clamp stay high, their complements and inj low.
meas tran hold_rst_min min v(rst) from=76.6n to=81.3n
meas tran hold_clamp_min min v(clamp) from=76.6n to=81.3n
meas tran hold_rst_b_max max v(rst_b) from=76.6n to=81.3n
meas tran hold_clamp_b_max max v(clamp_b) from=76.6n to=81.3n
meas tran hold_inj_max max v(inj) from=76.6n to=81.3n
let hold_ok = (hold_rst_min gt $high) * (hold_clamp_min gt $high) * (hold_rst_b_max lt $low)
let hold_ok = hold_ok * (hold_clamp_b_max lt $low) * (hold_inj_max lt $low)

* AUTO-ZERO
* each true edge against its complement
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

* POWER
* five whole frames once the lock has settled, with inj_en high
meas tran supply_current avg i(vphase) from=45.5n to=70.5n
let power_uw = -supply_current * v(full)[0] * 1e6

echo "reset_end_early_ns = $&reset_end_early_ns"
echo "reset_start_ns = $&reset_start_ns"
echo "reset_end_ns = $&reset_end_ns"
echo "reset_width_ns = $&reset_width_ns"
echo "reset_fall_ps = $&reset_fall_ps"
echo "clamp_end_ns = $&clamp_end_ns"
echo "clamp_gap_ns = $&clamp_gap_ns"
echo "clamp_fall_ps = $&clamp_fall_ps"
echo "rst_b_skew_ps = $&rst_b_skew_ps"
echo "clamp_b_skew_ps = $&clamp_b_skew_ps"
echo "inject_gap_ns = $&inject_gap_ns"
echo "inject_return_ok = $&inject_return_ok"
echo "inject_pair_gap_ns = $&inject_pair_gap_ns"
echo "hold_ok = $&hold_ok"
echo "az_gap_ns = $&az_gap_ns"
echo "power_uw = $&power_uw"
.endc
.end
