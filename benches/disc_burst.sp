hit delays of the discriminator on a lone hit and on a three-hit burst

* The CSA output is typed in so that the shaper output gives a lone hit of 10 mV that
* crosses 5 mV 1.5 ns after its start, then the hardest burst at ss: each later hit starts
* on the previous reset's undershoot near -12 mV, crosses 5 mV about 1.75 ns after its
* start and peaks near 7.5 mV. Hits start at 41, 46 and 51 ns.
.param fb_end=20n ref_end=25n threshold={vth}
.include $ROOT/benches/common.inc
.include $ROOT/benches/disc_phases.inc
.include $ROOT/circuits/pcp_disc.spice

vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
xbias vbp vbn vb vbias 0 az_fb az_fb_b pcp_bias
vcsa csa_out 0 pwl(0 0
+ 40.00n 0.000m 40.25n 0.000m 40.50n 0.000m 40.75n 0.000m 41.00n 0.000m 41.25n 0.149m 41.50n
+ 0.761m 41.75n 2.035m 42.00n 3.885m 42.25n 6.212m 42.50n 8.750m 42.75n 11.350m 43.00n 13.996m
+ 43.25n 16.522m 43.50n 18.896m 43.75n 21.235m 44.00n 23.225m 44.25n 25.114m 44.50n 26.588m 44.75n
+ 27.897m 45.00n 29.025m 45.25n 10.581m 45.50n -1.990m 45.75n -4.236m 46.00n -5.919m 46.25n
+ -5.631m 46.50n -2.120m 46.75n 2.705m 47.00n 6.986m 47.25n 10.297m 47.50n 12.922m 47.75n 15.195m
+ 48.00n 17.199m 48.25n 19.034m 48.50n 20.819m 48.75n 22.386m 49.00n 23.853m 49.25n 25.203m 49.50n
+ 26.271m 49.75n 27.175m 50.00n 27.896m 50.25n 12.773m 50.50n 0.201m 50.75n -2.045m 51.00n -3.727m
+ 51.25n -3.440m 51.50n 0.071m 51.75n 4.896m 52.00n 9.178m 52.25n 12.489m 52.50n 15.114m 52.75n
+ 17.386m 53.00n 19.390m 53.25n 21.226m 53.50n 23.010m 53.75n 24.577m 54.00n 26.044m 54.25n
+ 27.394m 54.50n 28.463m 54.75n 29.366m 55.00n 30.088m 55.25n 14.964m 55.50n 2.393m 55.75n 3.190m
+ 56.00n 3.865m 56.25n 4.436m 56.50n 4.920m 56.75n 5.329m 57.00n 5.676m 57.25n 5.969m 57.50n
+ 6.218m 57.75n 6.428m 58.00n 6.606m 58.25n 6.756m 58.50n 6.884m 58.75n 6.992m 59.00n 7.083m
+ 59.25n 7.160m 59.50n 7.226m 59.75n 7.281m 60.00n 7.328m 60.25n 7.368m 60.50n 7.401m 60.75n
+ 7.430m 61.00n 7.454m 61.25n 7.474m 61.50n 7.491m 61.75n 7.506m 62.00n 7.518m 62.25n 7.529m
+ 62.50n 7.538m 62.75n 7.545m 63.00n 7.552m 63.25n 7.557m 63.50n 7.562m 63.75n 7.565m 64.00n
+ 7.569m 64.25n 7.571m 64.50n 7.574m 64.75n 7.576m 65.00n 7.577m 65.25n 7.579m 65.50n 7.580m)
* shaper: 110 fF from the CSA, 14 kohm to vssa
cshaper csa_out inp 110f
rshaper inp 0 14k
xdisc inp vth az_fb az_fb_b az_ref az_ref_b vb vbp vbn vdda 0 hit pcp_disc
chit hit 0 5f

.save v(inp) v(hit) i(vdda)
.tran 10p 60n
.control
run

* each delay runs from a hit's start to the first rising edge of hit through half supply;
* a hit that does not fire within 5 ns reads as 5
let rising = (v(hit) gt 0.9) * (v(hit) lt 1.3) * (deriv(v(hit)) gt 1e8)
let late = 1 - rising
let lone_delay_ns = vecmin(time + late + (time lt 41n)) * 1e9 - 41
let second_delay_ns = vecmin(time + late + (time lt 46n)) * 1e9 - 46
let delay_ns = vecmin(time + late + (time lt 51n)) * 1e9 - 51
if lone_delay_ns gt 5
  let lone_delay_ns = 5
end
if second_delay_ns gt 5
  let second_delay_ns = 5
end
if delay_ns gt 5
  let delay_ns = 5
end

* the third hit as it arrives, and the idle supply current before the hits
meas tran tcross when v(inp)=5m rise=3 td=40n
meas tran peak max v(inp) from=51n to=55n
meas tran idle avg i(vdda) from=30n to=40n
let cross_ns = (tcross-51n)*1e9
let peak_mv = peak*1000
let supply_ua = -idle*1e6
print lone_delay_ns second_delay_ns delay_ns cross_ns peak_mv supply_ua
.endc
.end
