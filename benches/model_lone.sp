lone hit of a given charge through the whole channel
.param charge_ac=160
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc

* CONTROLS
vrst rst_n_source 0 pwl(0 0 22.45n 0 22.55n {vddd})
rrst rst_n_source rst_n 50
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 50
vvtest vtest_source 0 {vtest}
vaz az_req_source 0 0
raz az_req_source az_req 50

* HIT
* Counting starts at the 65 ns edge, and the hit starts in the third counting frame at the hit phase
* with the diode's 1.8 ns pulse.
ihit in 0 pulse(0 {charge_ac * 1e-18 / 1.8n} {75n + hit_phase} 50p 50p 1.75n 1)
vphase hit_phase 0 {hit_phase}
rphase hit_phase 0 1meg

.tran 50p 81n
.save v(hit)
.control
run
* detected: hit is low at the hit's start and rises through half supply before the frame ends
let hit_start = 75n + @vphase[dc]
meas tran at_start find v(hit) at=$&hit_start
let window = (time gt hit_start) * (time lt 80n)
let detected = (at_start lt 0.9) * (vecmax(window * v(hit)) gt 0.9)
print detected

* delay from the hit's start to hit's first rise, 1000 ns where it never rises in the frame
let rising = window * (v(hit) gt 0.9)
let delay_ns = 1000
if detected gt 0.5
  let delay_ns = (vecmin(time + 1 - rising) - hit_start) * 1e9
end
print delay_ns
.endc
.end
