* frame
.param period=5n

* hit start after the clock edge, once the reset and the clamp have opened
.param hit_phase=1.5n

* threshold above the baseline, referred to vssa
.param vth=3.8m

* test step on the injection capacitor
.param vtest=53m
