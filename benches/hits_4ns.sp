lone hit and three-hit burst through the whole channel with 4 ns frames
.include $ROOT/benches/common.inc
* This definition comes after the shared one, so it sets the clock period of this bench.
.param period=4n
.include $ROOT/benches/channel.inc

* CONTROLS
* rst_n rises mid-frame at 18 ns; counting starts at the 52 ns edge (frame 13)
vrst rst_n_source 0 pwl(0 0 17.95n 0 18.05n {vddd})
rrst rst_n_source rst_n 50
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 50
vvtest vtest_source 0 {vtest}
vaz az_req_source 0 0
raz az_req_source az_req 50

* HITS
* frames 13 and 14 idle, lone hit in 15, gap, burst in 18 to 20, idle 21 and 22
ihit15 in 0 pulse(0 89n {60n + hit_phase} 50p 50p 1.75n 1)
ihit18 in 0 pulse(0 89n {72n + hit_phase} 50p 50p 1.75n 1)
ihit19 in 0 pulse(0 89n {76n + hit_phase} 50p 50p 1.75n 1)
ihit20 in 0 pulse(0 89n {80n + hit_phase} 50p 50p 1.75n 1)

.tran 50p 92n
.save v(hit)
.control
run
wrdata hits.txt v(hit) v(hit)
.endc
.end
