leaving test mode through the whole channel
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc
.include $ROOT/benches/inject.inc

* TEST MODE
* test_en falls after the last injection, while the clock is low, and vtest stays up. Frame 45 then
* returns the far plate with no injection after it, and frames 46 to 77 are ordinary idle frames.
vtest_en test_en_source 0 pwl(0 {vddd} 223.5n {vddd} 223.6n 0)
vvtest vtest_source 0 {vtest}
.end
