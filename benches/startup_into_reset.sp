start-up from a supply ramp into the first auto-zero, then the hit pattern
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc

* Both supplies ramp over 1 us from 0 V. The bias settles by about 2.3 us at ss_cold (startup bench),
* the clock starts at 2.48 us and rst_n is released at 2.52 us, so the first auto-zero runs on a bias
* that has only just settled. Everything after is the hits bench's pattern, 500 frames later.
.param supply_start=0 supply_ramp=1u clock_start=2.48u

* CONTROLS
vrst rst_n_source 0 pwl(0 0 2522.45n 0 2522.55n {vddd})
rrst rst_n_source rst_n 50
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 50
vvtest vtest_source 0 {vtest}
vaz az_req_source 0 0
raz az_req_source az_req 50

* HITS
ihit15 in 0 pulse(0 89n 2576n 50p 50p 1.75n 1)
ihit18 in 0 pulse(0 89n 2591n 50p 50p 1.75n 1)
ihit19 in 0 pulse(0 89n 2596n 50p 50p 1.75n 1)
ihit20 in 0 pulse(0 89n 2601n 50p 50p 1.75n 1)

.tran 50p 2615n
.save v(hit) v(xchannel.shaper_out)
.control
run
wrdata hits.txt v(hit) v(xchannel.shaper_out)
.endc
.end
