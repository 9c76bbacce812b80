source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk -period 5.0 [get_ports clk]

# A hit can come at any time in the frame, at most once a frame. Only its rising edges are timed.
create_clock -name hit -period 5.0 [get_ports hit]

# The sequencer clock has no clock of its own, because OpenSTA passes clk through the dlclkp
# latch gate and times its enable as a clock gating check.

# The counter stages after the first have no clocks. Each toggles at most once for two toggles
# of the stage below, through the same Q_N to D loop, so the first stage at the hit period is the
# worst case. A divided clock on every Q_N would also stop the tree builder.

# The only paths between the domains are count_en into the hit gate, whose latch holds it while
# hit is high, and the release of rst_n into the first stage, which comes while count_en is low
# and the hit gate is shut.
set_clock_groups -name hit_domain -asynchronous -group clk -group hit

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# The channel benches drive every input with 100 ps edges through 50 ohm.
set_input_transition 0.1 [all_inputs]
set_drive 0.05 [all_inputs]

# phase generator gates and wire
set_load 0.005 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
set mean_arrival [at_mean_arrival clk]
set inputs [get_ports {rst_n test_en az_req}]
set outputs [get_ports {csa_hold az_fb az_ref inj_en}]

# The periphery launches rst_n, test_en and az_req on clk and its outputs settle within a fifth
# of the frame.
set_input_delay {*}$mean_arrival -max 1.0 $inputs
set_input_delay {*}$mean_arrival -min 0.1 $inputs

# The phase generator needs the sequencer outputs a fifth of the frame before the next edge.
set_output_delay {*}$mean_arrival -max 1.0 $outputs
set_output_delay {*}$mean_arrival -min 0.0 $outputs

# The periphery reads the count only while counting is stopped.
set_false_path -to [get_ports {count[*]}]
