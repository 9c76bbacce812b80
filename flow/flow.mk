# CONTROLLER LAYOUT

.PHONY: flow
flow: build/rtl/pcp_ctrl.json
	bash flow/run.sh build/flow
