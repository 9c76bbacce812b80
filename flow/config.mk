# DESIGN
export DESIGN_NAME = pcp_ctrl
export PLATFORM    = sky130hd

PCP_ROOT  := $(abspath $(dir $(DESIGN_CONFIG))..)
PCP_CELLS  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# The layout starts from our own synthesis (rtl/rtl.mk), which flow/run.sh writes as Verilog,
# so that its logic cells are those that the transistor benches simulate.
export VERILOG_FILES       = $(PCP_ROOT)/rtl/pcp_ctrl.sv
export SYNTH_NETLIST_FILES = $(WORK_HOME)/pcp_ctrl.v
export SDC_FILE            = $(PCP_ROOT)/flow/constraint.sdc

# CORNERS
# kit Liberty just beyond ss_cold (1.71 V, 0 C) and ff_hot (1.89 V, 70 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PCP_CELLS)/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PCP_CELLS)/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70

# PLACEMENT
# Left to itself, buffer_ports picks the delay buffer clkdlybuf4s15_1, which adds 0.4 ns at the
# slow corner to every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The port budgets follow the built tree, so the stock repair after the tree is skipped and
# flow/post_cts.tcl reads the constraints again before repairing. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PCP_ROOT)/flow/post_cts.tcl
export PCP_SDC_FILE           = $(SDC_FILE)

# ROUTE
# A route that has not converged after 20 passes ends with its violations counted.
export OR_SEED                      = 1
export DETAILED_ROUTE_END_ITERATION = 20

# REPORT
export POST_FINAL_REPORT_TCL = $(PCP_ROOT)/flow/report.tcl
