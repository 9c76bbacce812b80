* frame
.param period=5n

* threshold above the baseline, referred to vssa
.param vth=4.2m

* test step on the injection capacitor
.param vtest=53m
