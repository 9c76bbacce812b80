.subckt pcp_channel in clk rst_n test_en az_req vth vtest
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11
+ hit vdda vssa vddd vssd

* ANALOG BLOCKS
xbias vbp vbn vb vdda vssa azf azf_b pcp_bias
xcsa in csa_out rst rst_b vbp vbn vdda vssa pcp_csa
xinject in vtest inj inj_b vssa pcp_inject
xshaper csa_out shaper_out clamp clamp_b vssa pcp_shaper
xdisc shaper_out vth azf azf_b azr azr_b vb vbp vbn vdda vssa hit pcp_disc
xphase clk csa_hold inj_en az_fb az_ref rst rst_b clamp clamp_b inj inj_b azf azf_b azr azr_b vbp vbn vdda vssa pcp_phase

* CONTROLLER
xctrl clk rst_n test_en az_req hit csa_hold az_fb az_ref inj_en
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11
+ vddd vssd pcp_ctrl

* WIRE LOADS
* Estimates of routing in a pixel about 60 um on a side, about 0.1 fF/um on metal 1 to 3.
cw_in in vssa 3f
cw_csa_out csa_out vssa 2f
cw_shaper_out shaper_out vssa 2f
cw_rst rst vssa 2f
cw_rst_b rst_b vssa 2f
cw_clamp clamp vssa 2f
cw_clamp_b clamp_b vssa 2f
cw_inj inj vssa 1f
cw_inj_b inj_b vssa 1f
cw_azf azf vssa 4f
cw_azf_b azf_b vssa 4f
cw_azr azr vssa 4f
cw_azr_b azr_b vssa 4f
cw_hit hit vssa 5f
cw_vbp vbp vssa 6f
cw_vbn vbn vssa 6f
cw_vb vb vssa 4f
cw_csa_hold csa_hold vssa 3f
cw_inj_en inj_en vssa 3f
cw_az_fb az_fb vssa 3f
cw_az_ref az_ref vssa 3f

.ends pcp_channel
