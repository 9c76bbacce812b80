test-mode injections through the whole channel
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc
.include $ROOT/benches/inject.inc

* TEST MODE
* test_en stays high. vtest drops to 0 V after the last injection has been made and before its
* return, so frames 45 to 77 switch the injector with nothing to inject.
vtest_en test_en_source 0 {vddd}
vvtest vtest_source 0 pwl(0 {vtest} 222n {vtest} 222.1n 0)
.end
