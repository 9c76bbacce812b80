lone hit and burst through the whole channel after vdda steps down by 10 mV
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc
* vdda moves from 1.800 V to 1.790 V right after the auto-zero, with the trip point stored
.param vdd_step=-10m vdd_step_at=62n
.include $ROOT/benches/hits_pattern.inc
.end
