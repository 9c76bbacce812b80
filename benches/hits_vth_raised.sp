lone hit and burst through the whole channel with the threshold raised by offset and drift
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc
* vth raised by the worst residual offset (3 sigma, 1.107 mV at ff_hot) plus the worst drift
* across a 20 us hold (0.176 mV at ff_hot), both from runs of the offset and drift benches with the
* discriminator core extracted
.param vth={4.2m + 1.29m}
.include $ROOT/benches/hits_pattern.inc
.end
