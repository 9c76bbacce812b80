hit train through the whole channel at typical
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc

* CONTROLS
* rst_n rises mid-frame at 22.5 ns; counting starts at the 65 ns edge
vrst rst_n_source 0 pwl(0 0 22.45n 0 22.55n {vddd})
rrst rst_n_source rst_n 50
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 50
* refresh request right after the hit of the last counting frame (260 ns to 265 ns)
vvtest vtest_source 0 {vtest}
vaz az_req_source 0 pwl(0 0 263n 0 263.1n {vddd} 267.5n {vddd} 267.6n 0)
raz az_req_source az_req 50

* HITS
* 89 nA for 1.8 ns out of the CSA input, at the hit phase after the frame's clock edge; 17 hits in the
* 40 counting frames before the refresh (singles, pairs, bursts of three) and 3 right after it
ihit13 in 0 pulse(0 89n {65n + hit_phase} 50p 50p 1.75n 1)
ihit15 in 0 pulse(0 89n {75n + hit_phase} 50p 50p 1.75n 1)
ihit16 in 0 pulse(0 89n {80n + hit_phase} 50p 50p 1.75n 1)
ihit19 in 0 pulse(0 89n {95n + hit_phase} 50p 50p 1.75n 1)
ihit20 in 0 pulse(0 89n {100n + hit_phase} 50p 50p 1.75n 1)
ihit21 in 0 pulse(0 89n {105n + hit_phase} 50p 50p 1.75n 1)
ihit24 in 0 pulse(0 89n {120n + hit_phase} 50p 50p 1.75n 1)
ihit27 in 0 pulse(0 89n {135n + hit_phase} 50p 50p 1.75n 1)
ihit28 in 0 pulse(0 89n {140n + hit_phase} 50p 50p 1.75n 1)
ihit31 in 0 pulse(0 89n {155n + hit_phase} 50p 50p 1.75n 1)
ihit34 in 0 pulse(0 89n {170n + hit_phase} 50p 50p 1.75n 1)
ihit35 in 0 pulse(0 89n {175n + hit_phase} 50p 50p 1.75n 1)
ihit36 in 0 pulse(0 89n {180n + hit_phase} 50p 50p 1.75n 1)
ihit41 in 0 pulse(0 89n {205n + hit_phase} 50p 50p 1.75n 1)
ihit45 in 0 pulse(0 89n {225n + hit_phase} 50p 50p 1.75n 1)
ihit49 in 0 pulse(0 89n {245n + hit_phase} 50p 50p 1.75n 1)
ihit52 in 0 pulse(0 89n {260n + hit_phase} 50p 50p 1.75n 1)
ihit61 in 0 pulse(0 89n {305n + hit_phase} 50p 50p 1.75n 1)
ihit62 in 0 pulse(0 89n {310n + hit_phase} 50p 50p 1.75n 1)
ihit63 in 0 pulse(0 89n {315n + hit_phase} 50p 50p 1.75n 1)

.tran 50p 323n
.save v(hit) v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6)
+ v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)
.control
run
wrdata count.txt v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)
.endc
.end
