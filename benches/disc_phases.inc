* AUTO-ZERO PHASES
* Closed at the start; az_fb opens at {fb_end} and az_ref one frame later at {ref_end}.
* Edges of 100 ps through the 3 kohm of a minimum driver, each complement rising
* 100 ps after its phase has fallen, as the phase generator's break-before-make does.
vazfb az_fb_drive 0 pwl(0 {vdd} {fb_end} {vdd} {fb_end+100p} 0)
vazfbb az_fb_b_drive 0 pwl(0 0 {fb_end+200p} 0 {fb_end+300p} {vdd})
vazref az_ref_drive 0 pwl(0 {vdd} {ref_end} {vdd} {ref_end+100p} 0)
vazrefb az_ref_b_drive 0 pwl(0 0 {ref_end+200p} 0 {ref_end+300p} {vdd})
razfb az_fb_drive az_fb 3k
razfbb az_fb_b_drive az_fb_b 3k
razref az_ref_drive az_ref 3k
razrefb az_ref_b_drive az_ref_b 3k

* THRESHOLD
* vth from a source of 1 kohm
vthreshold vth_drive 0 {threshold}
rthreshold vth_drive vth 1k
