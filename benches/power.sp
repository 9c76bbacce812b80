channel power with a hit every frame
.include $ROOT/benches/common.inc
.include $ROOT/benches/channel.inc

* CONTROLS
vrst rst_n_source 0 pwl(0 0 22.45n 0 22.55n {vddd})
rrst rst_n_source rst_n 50
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 50
vvtest vtest_source 0 {vtest}
vaz az_req_source 0 0
raz az_req_source az_req 50

* HITS
* one hit in every frame from the first counting frame (65 ns) on
ihit in 0 pulse(0 89n {65n + hit_phase} 50p 50p 1.75n 5n)

* Power is averaged over 20 whole counting frames, well after auto-zero.
* Block currents are the channel currents of every device with a terminal on vdda (a pfet's id is
* positive from source to drain). The phase generator is the remainder of vdda, so it also carries
* the small capacitive currents of the other blocks into vdda.
.tran 50p 170n
.save v(hit) v(vdda) v(vddd) i(vdda) i(vddd)
+ @m.xchannel.xcsa.xld.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xcsa.xpd.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xcsa.xcnp.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xamp.xtail.msky130_fd_pr__nfet_01v8[id]
+ @m.xchannel.xdisc.xamp.xtailbias.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xamp.xrefsource.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xamp.xcmsense.msky130_fd_pr__nfet_01v8[id]
+ @m.xchannel.xdisc.xamp.xcmdiode.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xamp.xa2diode.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xamp.xa2load.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xdecide.xinvpon.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xdecide.xsecondp.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xdecide.xidlep1.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xdecide.xgatep1.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xdecide.xgatep2.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xdisc.xdecide.xoutp.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
+ @m.xchannel.xbias.xmvpon.msky130_fd_pr__pfet_01v8[id]
.control
run
meas tran vdda_current avg i(vdda) from=70n to=170n
meas tran vddd_current avg i(vddd) from=70n to=170n
meas tran vdda_level avg v(vdda) from=70n to=170n
meas tran vddd_level avg v(vddd) from=70n to=170n
let vdda_uw = -vdda_current * vdda_level * 1e6
let vddd_uw = -vddd_current * vddd_level * 1e6
let power_uw = vdda_uw + vddd_uw

* CSA
let csa = @m.xchannel.xcsa.xld.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xcsa.xpd.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xcsa.xcnp.msky130_fd_pr__pfet_01v8[id]
meas tran csa_current avg csa from=70n to=170n

* DISCRIMINATOR
* A1's loads sit in the drawn core, whose extracted devices carry other names, so A1 is read at its tail
let disc_a1 = @m.xchannel.xdisc.xamp.xtail.msky130_fd_pr__nfet_01v8[id]
let disc_copies = @m.xchannel.xdisc.xamp.xtailbias.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xdisc.xamp.xrefsource.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xdisc.xamp.xcmsense.msky130_fd_pr__nfet_01v8[id]
+ + @m.xchannel.xdisc.xamp.xcmdiode.msky130_fd_pr__pfet_01v8[id]
let disc_a2 = @m.xchannel.xdisc.xamp.xa2diode.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xdisc.xamp.xa2load.msky130_fd_pr__pfet_01v8[id]
let disc_decide = @m.xchannel.xdisc.xdecide.xinvpon.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xdisc.xdecide.xsecondp.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xdisc.xdecide.xidlep1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xdisc.xdecide.xgatep1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xdisc.xdecide.xgatep2.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xdisc.xdecide.xoutp.msky130_fd_pr__pfet_01v8[id]
meas tran disc_a1_current avg disc_a1 from=70n to=170n
meas tran disc_copies_current avg disc_copies from=70n to=170n
meas tran disc_a2_current avg disc_a2 from=70n to=170n
meas tran disc_decide_current avg disc_decide from=70n to=170n

* BIAS
let bias = @m.xchannel.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xchannel.xbias.xmvpon.msky130_fd_pr__pfet_01v8[id]
meas tran bias_current avg bias from=70n to=170n

* BUDGET
let csa_ua = csa_current * 1e6
let disc_a1_ua = disc_a1_current * 1e6
let disc_a2_ua = disc_a2_current * 1e6
let disc_copies_ua = disc_copies_current * 1e6
let disc_decide_ua = disc_decide_current * 1e6
let disc_ua = disc_a1_ua + disc_a2_ua + disc_copies_ua + disc_decide_ua
let bias_ua = bias_current * 1e6
let phase_ua = -vdda_current * 1e6 - csa_ua - disc_ua - bias_ua
let logic_ua = -vddd_current * 1e6
print csa_ua disc_ua disc_a1_ua disc_a2_ua disc_copies_ua disc_decide_ua bias_ua phase_ua logic_ua
print vdda_uw vddd_uw power_uw
.endc
.end
