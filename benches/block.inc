* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xbias vbp vbn vb vdda 0 vdda 0 pcp_bias

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {period - 50p} 100p 100p {period / 2 - 100p} {period})
rclk clk_source clk 50
