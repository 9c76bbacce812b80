.subckt pcp_disc_core inp vth az_fb az_fb_b az_ref az_ref_b vb feedback tail reference vbp cmfb common
+ out_plus out_minus vdda vssa

* STORAGE CAPACITORS
* inner plates on the metal3 bottom plate, so inp carries only the top plate and its short riser
xcplus inp plus sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, c0 is the top plate (capm), c1 the metal3 bottom plate
xcminus minus_outer minus sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, c0 is the top plate (capm), c1 the metal3 bottom plate

* INNER-PLATE T-SWITCHES
* nfets only: at vb the pfet of a transmission gate has under 1.1 V of gate drive and stays off
xfbouter feedback az_fb fb_middle vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it loads A2's output
xfbinner fb_middle az_fb minus vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 kohm at vb, ss; its injection is matched on both plates
xfbpark fb_middle az_fb_b vb vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the midpoint at vb, so the inner switch leaks with no drain-source voltage
xblouter vb az_fb bl_middle vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the feedback side
xblinner bl_middle az_fb plus vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the feedback side
xblpark bl_middle az_fb_b vb vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the feedback side

* OUTER-PLATE SWITCHES
* released one frame after the inner plates
xsinp inp az_ref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 kohm, far below the shaper's 14 kohm
xsref minus_outer az_ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outer plate on vssa during auto-zero
xsvth minus_outer az_ref_b vth vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outer plate on vth while counting

* A1 INPUT PAIR
* bulk on the tail (isolated p-well) and near weak inversion, so the pair fits under vb;
* 0.15 um length keeps the plates' load and the input capacitance low
xinplus drain_minus plus tail tail sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=7.83 pd=22.7 ps=34.0 $ 14 uA; twice this width loaded the shaper and cut the peak by a tenth
xinminus drain_plus minus tail tail sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=7.83 pd=22.7 ps=34.0 $ 14 uA; twice this width loaded the shaper and cut the peak by a tenth

* A1 CASCODES
* they keep the pair's 28 fF of gate-drain overlap off the outputs
xcasminus out_minus reference drain_minus vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode density kept at 14 uA
xcasplus out_plus reference drain_plus vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode density kept at 14 uA

* A1 LOADS
xfixminus out_minus vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=27.4 ps=27.4 $ six units, 12 of the 14 uA
xfixplus out_plus vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=27.4 ps=27.4 $ six units, 12 of the 14 uA
xctlminus out_minus cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 uA, 0 to 4 uA of CMFB range
xctlplus out_plus cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 uA, 0 to 4 uA of CMFB range
xrdminus out_minus common vssa sky130_fd_pr__res_high_po w=0.35 l=27.5 $ 27.5 kohm, gain near 7 at 14 uA
xrdplus out_plus common vssa sky130_fd_pr__res_high_po w=0.35 l=27.5 $ 27.5 kohm, gain near 7 at 14 uA

.ends pcp_disc_core
