# DRAWN DISCRIMINATOR CORE

.PHONY: layout layout-plot
layout: build/gds/pcp_disc_core.gds

build/gds/pcp_disc_core.gds: layout/pcp_disc_core.py layout/layout.mk
	mkdir -p build/gds
	$(PYTHON) layout/pcp_disc_core.py $@

# doc/pcp_disc_core.png is committed and is made only by this rule, from the GDS above.
# It needs KLayout's Python module.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-plot: build/gds/pcp_disc_core.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< doc/pcp_disc_core.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
