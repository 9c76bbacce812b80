# CONTROLLER NETLIST

RTL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL_LIBERTY := $(RTL_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_PORTS := clk rst_n test_en az_req hit csa_hold az_fb az_ref inj_en \
  count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11

# lpflow cells carry extra supply pins that the netlist writer does not tie
RTL_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*

RTL_SYNTH := read_liberty -lib $(RTL_LIBERTY); \
  read_slang rtl/pcp_ctrl.sv; \
  synth -top pcp_ctrl -flatten; \
  dfflibmap $(RTL_DONT_USE) -liberty $(RTL_LIBERTY); \
  abc $(RTL_DONT_USE) -liberty $(RTL_LIBERTY); \
  opt_clean -purge; \
  check -assert; \
  stat -liberty $(RTL_LIBERTY); \
  write_json build/rtl/pcp_ctrl.json

.PHONY: rtl
rtl: build/rtl/pcp_ctrl.spice

build/rtl/pcp_ctrl.json: rtl/pcp_ctrl.sv rtl/rtl.mk
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p '$(RTL_SYNTH)'

build/rtl/pcp_ctrl.spice: build/rtl/pcp_ctrl.json rtl/netlist.py
	python3 rtl/netlist.py $< $@ --top pcp_ctrl --ports '$(RTL_PORTS)' \
	  --kit $(RTL_CELLS)/spice/sky130_fd_sc_hd.spice
