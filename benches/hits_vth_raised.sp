lone hit and burst through the whole channel with the threshold raised by offset and drift
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc
* vth raised by 1.29 mV, at least the worst residual offset (3 sigma, 1.113 mV at ff_hot) plus the
* worst drift across a 20 us hold (0.156 mV at ff_hot), both from the offset and drift benches with
* the discriminator core extracted
.param vth={3.8m + 1.29m}
.include $ROOT/benches/hits_pattern.inc
.end
