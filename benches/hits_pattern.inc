* HIT PATTERN
* Lone hit and three-hit burst after the auto-zero that follows rst_n; shared by the hits benches.
* CONTROLS
vrst rst_n_source 0 pwl(0 0 22.45n 0 22.55n {vddd})
rrst rst_n_source rst_n 50
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 50
vvtest vtest_source 0 {vtest}
vaz az_req_source 0 0
raz az_req_source az_req 50

* HITS
* counting starts at the 65 ns edge: frames 13 and 14 idle, lone hit in 15, gap, burst in 18 to 20, idle 21 and 22
ihit15 in 0 pulse(0 89n 76n 50p 50p 1.75n 1)
ihit18 in 0 pulse(0 89n 91n 50p 50p 1.75n 1)
ihit19 in 0 pulse(0 89n 96n 50p 50p 1.75n 1)
ihit20 in 0 pulse(0 89n 101n 50p 50p 1.75n 1)

.tran 50p 115n
.save v(hit) v(xchannel.shaper_out)
.control
run
wrdata hits.txt v(hit) v(xchannel.shaper_out)
meas tran peak max v(xchannel.shaper_out) from=76n to=80n
let threshold_ratio = @vvth[dc] / peak
let peak_mv = peak * 1000
print peak_mv threshold_ratio
.endc
