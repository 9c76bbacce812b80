channel power with a hit every frame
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

* HITS
* one hit in every frame from the first counting frame (65 ns) on
ihit in 0 pulse(0 89n 66n 50p 50p 1.75n 5n)

* Power is averaged over 20 whole counting frames, well after auto-zero.
.tran 50p 170n
.save v(hit) i(vdda) i(vddd)
.control
run
meas tran vdda_current avg i(vdda) from=70n to=170n
meas tran vddd_current avg i(vddd) from=70n to=170n
let vdda_uw = -vdda_current * @vdda[dc] * 1e6
let vddd_uw = -vddd_current * @vddd[dc] * 1e6
let power_uw = vdda_uw + vddd_uw
print vdda_uw vddd_uw power_uw
.endc
.end
