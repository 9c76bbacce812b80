lone hit and three-hit burst through the whole channel
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc

.include $ROOT/benches/hits_pattern.inc
.end
