test-mode injections through the whole channel
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc

* CONTROLS
* test mode from power-up; counting and injection start at the 65 ns edge
vrst rst_n_source 0 pwl(0 0 22.45n 0 22.55n {vddd})
rrst rst_n_source rst_n 50
vtest_en test_en_source 0 {vddd}
rtest_en test_en_source test_en 50
vaz az_req_source 0 0
raz az_req_source az_req 50

* TEST LEVEL
* 32 injections in frames 13 to 44, then vtest drops to 0 V after the last injection has been made
* and before its return, so frames 45 to 77 switch the injector with nothing to inject
vvtest vtest_source 0 pwl(0 {vtest} 222n {vtest} 222.1n 0)

.tran 50p 390n
.save v(hit) v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6)
+ v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)
.control
run
wrdata count.txt v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)
.endc
.end
