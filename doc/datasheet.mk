# DATASHEET
# Plots from their own simulations under build/datasheet, and the electrical table from a sign-off
# run's values (make check first, or DATASHEET_VALUES=...).
DATASHEET_VALUES ?= build/signoff/channel/spec/values.csv

.PHONY: datasheet datasheet-table datasheet-plots
datasheet: datasheet-table datasheet-plots

datasheet-table:
	$(PYTHON) doc/datasheet.py table $(DATASHEET_VALUES)

datasheet-plots: all doc/pcp_disc_core.png
	$(PYTHON) doc/datasheet.py plots --work build/datasheet

# The drawn core is committed, so it is drawn by layout-plot only where it is missing.
doc/pcp_disc_core.png:
	$(MAKE) --no-print-directory layout-plot
