* frame
.param period=4n
.param hit_phase=1.35n
.param vth=4.2m
.param twice=1n
.param twice=2n
.param garbled=1.5x
