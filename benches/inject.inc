* INJECTION FRAMES
* Counting starts at the 65 ns edge with test mode already on, so frames 13 to 44 inject. The deck
* that includes this sets test_en and vtest, which decide what frames 45 to 77 do.
vrst rst_n_source 0 pwl(0 0 22.45n 0 22.55n {vddd})
rrst rst_n_source rst_n 50
rtest_en test_en_source test_en 50
vaz az_req_source 0 0
raz az_req_source az_req 50

.tran 50p 390n
.save v(hit) v(xchannel.shaper_out) v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6)
+ v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)
.control
run
wrdata count.txt v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)
* the shaper's peak after frame 16's injection edge, an analog figure beside the counts
meas tran inject_peak max v(xchannel.shaper_out) from=81.4n to=85n
let inject_peak_mv = inject_peak * 1000
print inject_peak_mv
.endc
