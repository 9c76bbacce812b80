controller netlist: hit count and supply power on transistors

.param tedge=100p tframe=5n thit=1.5n
.param tstop=272n

xdut clk rst_n test_en az_req hit csa_hold az_fb az_ref inj_en
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11
+ vddd 0 pcp_ctrl

* SUPPLY
vvddd vddd 0 {vddd}

* CLOCK AND CONTROLS
vclk clk_source 0 pulse(0 {vddd} 2.5n {tedge} {tedge} {tframe/2-tedge} {tframe})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 {20n+tedge} {vddd})
rrst rst_source rst_n 50
vreq req_source 0 pwl(0 0 113.5n 0 {113.5n+tedge} {vddd} 118.5n {vddd} {118.5n+tedge} 0)
rreq req_source az_req 50
rtest test_en 0 50

* HIT PATTERN
* Frame k starts at the clk edge at 2.5n + k*5n. Counting runs in frames 12 to 22
* and again from frame 31, after az_req is seen at the edge of frame 23. The hits in
* frames 10, 11, 23, 29 and 30 fall outside counting, so 29 of the 34 hits count.
vhit1 hit1 0 pulse(0 {vddd} 54.5n {tedge} {tedge} {thit-tedge} {tframe} 2)
vhit2 hit2 hit1 pulse(0 {vddd} 69.5n {tedge} {tedge} {thit-tedge} {tframe} 2)
vhit3 hit3 hit2 pulse(0 {vddd} 84.5n {tedge} {tedge} {thit-tedge} {tframe} 1)
vhit4 hit4 hit3 pulse(0 {vddd} 99.5n {tedge} {tedge} {thit-tedge} {tframe} 4)
vhit5 hit5 hit4 pulse(0 {vddd} 119.5n {tedge} {tedge} {thit-tedge} {tframe} 1)
vhit6 hit6 hit5 pulse(0 {vddd} 149.5n {tedge} {tedge} {thit-tedge} {tframe} 2)
vhit7 hit7 hit6 pulse(0 {vddd} 159.5n {tedge} {tedge} {thit-tedge} {tframe} 22)
rhit hit7 hit 50

* LOADS
* phase generator inputs
ccsa csa_hold 0 5f
cfb az_fb 0 5f
cref az_ref 0 5f
cinj inj_en 0 5f

.tran 50p {tstop}
.save v(vddd) i(vvddd) v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5)
+ v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)

.control
run

* COUNT
meas tran supply find v(vddd) at=270n
meas tran bit0 find v(count_0) at=270n
meas tran bit1 find v(count_1) at=270n
meas tran bit2 find v(count_2) at=270n
meas tran bit3 find v(count_3) at=270n
meas tran bit4 find v(count_4) at=270n
meas tran bit5 find v(count_5) at=270n
meas tran bit6 find v(count_6) at=270n
meas tran bit7 find v(count_7) at=270n
meas tran bit8 find v(count_8) at=270n
meas tran bit9 find v(count_9) at=270n
meas tran bit10 find v(count_10) at=270n
meas tran bit11 find v(count_11) at=270n
let count = 1*(bit0 gt supply/2) + 2*(bit1 gt supply/2) + 4*(bit2 gt supply/2) + 8*(bit3 gt supply/2) + 16*(bit4 gt supply/2) + 32*(bit5 gt supply/2) + 64*(bit6 gt supply/2) + 128*(bit7 gt supply/2) + 256*(bit8 gt supply/2) + 512*(bit9 gt supply/2) + 1024*(bit10 gt supply/2) + 2048*(bit11 gt supply/2)
let count_error = count - 29

* POWER
* 20 counting frames with a hit in each
meas tran current avg i(vvddd) from=162.5n to=262.5n
let vddd_uw = -current * supply * 1e6
print count_error vddd_uw
.endc
.end
