start-up from a supply ramp into the first auto-zero, then the hit pattern
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc

* Both supplies ramp over 1 us from 0 V. The bias settles by about 2.3 us at ss_cold (startup bench),
* the clock starts at 2.48 us and rst_n is released at 2.52 us, so the first auto-zero runs on a bias
* that has only just settled. Everything after is the hits bench's pattern, 500 frames later.
.param supply_start=0 supply_ramp=1u clock_start=2.48u pattern_start=2.5u

.include $ROOT/benches/hits_pattern.inc
.end
