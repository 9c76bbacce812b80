* SUPPLIES
* Both supplies ramp from {supply_start} of their value over {supply_ramp}; by default they stand from the
* start. vdda can step by {vdd_step} at {vdd_step_at}, through a series source that is 0 V otherwise.
.param vdd_step=0 vdd_step_at=1u supply_start=1 supply_ramp=1p
vdda vdda_source 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
vdda_step vdda vdda_source pwl(0 0 {vdd_step_at} 0 {vdd_step_at+1n} {vdd_step})
vddd vddd 0 pwl(0 {supply_start*vddd} {supply_ramp} {vddd})

* CHANNEL
.include $ROOT/circuits/pcp_disc.spice
.include $ROOT/circuits/pcp_channel.spice
xchannel in clk rst_n test_en az_req vth vtest
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11
+ hit vdda 0 vddd 0 pcp_channel
cdiode in 0 50f

* CLOCK
* 100 ps edges through 50 ohm; rising edges cross half supply at {clock_start} plus one period, two ...
.param clock_start=0 pattern_start=0
vclk clk_source 0 pulse(0 {vddd} {clock_start + period - 50p} 100p 100p {period / 2 - 100p} {period})
rclk clk_source clk 50

* THRESHOLD
vvth vth_source 0 {vth}
rvth vth_source vth 50
rvtest vtest_source vtest 50

* COUNTER LOAD
ccount0 count_0 0 2f
ccount1 count_1 0 2f
ccount2 count_2 0 2f
ccount3 count_3 0 2f
ccount4 count_4 0 2f
ccount5 count_5 0 2f
ccount6 count_6 0 2f
ccount7 count_7 0 2f
ccount8 count_8 0 2f
ccount9 count_9 0 2f
ccount10 count_10 0 2f
ccount11 count_11 0 2f
