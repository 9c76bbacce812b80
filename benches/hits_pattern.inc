* HIT PATTERN
* Lone hit and three-hit burst after the auto-zero that follows rst_n; shared by the hits benches.
* Every time is counted from {pattern_start}, 0 unless a deck sets it.
* CONTROLS
vrst rst_n_source 0 pwl(0 0 {pattern_start + 22.45n} 0 {pattern_start + 22.55n} {vddd})
rrst rst_n_source rst_n 50
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 50
vvtest vtest_source 0 {vtest}
vaz az_req_source 0 0
raz az_req_source az_req 50

* HITS
* the pattern's start and the hit phase, read back in the control section
vpattern pattern 0 {pattern_start}
rpattern pattern 0 1meg
vphase hit_phase 0 {hit_phase}
rphase hit_phase 0 1meg
* counting starts at the 65 ns edge: frames 13 and 14 idle, lone hit in 15, gap, burst in 18 to 20, idle 21 and 22
ihit15 in 0 pulse(0 89n {pattern_start + 75n + hit_phase} 50p 50p 1.75n 1)
ihit18 in 0 pulse(0 89n {pattern_start + 90n + hit_phase} 50p 50p 1.75n 1)
ihit19 in 0 pulse(0 89n {pattern_start + 95n + hit_phase} 50p 50p 1.75n 1)
ihit20 in 0 pulse(0 89n {pattern_start + 100n + hit_phase} 50p 50p 1.75n 1)

.tran 50p {pattern_start + 115n}
.save v(hit) v(xchannel.shaper_out)
.control
run
wrdata hits.txt v(hit) v(xchannel.shaper_out)
let lone_start = @vpattern[dc] + 75n + @vphase[dc]
let lone_stop = @vpattern[dc] + 80n
meas tran peak max v(xchannel.shaper_out) from=$&lone_start to=$&lone_stop
let threshold_ratio = @vvth[dc] / peak
let peak_mv = peak * 1000
print peak_mv threshold_ratio
.endc
