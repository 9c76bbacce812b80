# DRAWN DISCRIMINATOR CORE

.PHONY: layout layout-plot
layout: build/gds/pcp_disc_core.gds

build/gds/pcp_disc_core.gds: layout/pcp_disc_core.py layout/layout.mk
	mkdir -p build/gds
	$(PYTHON) layout/pcp_disc_core.py $@
