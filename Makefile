# pollcountpixel build, simulation and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

.PHONY: all install sim test check signoff pending crossings clean
all: rtl layout

include rtl/rtl.mk
include sizing/sizing.mk
include layout/layout.mk
include model/model.mk
include flow/flow.mk
include doc/datasheet.mk

# INSTALL
# What a fresh machine with the PDK and the EDA tools may still lack: Python packages, and Icarus
# from Debian's packages.
PYTHON_PACKAGES := numpy matplotlib pytest gdstk
TOOLS := signoff ngspice yosys iverilog vvp openroad sta klayout magic netgen

install:
	@command -v iverilog >/dev/null || { apt-get update -q && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -q iverilog; }
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "install: $$tool is not installed" >&2; exit 1; }; \
	done

# MAIN CHANNEL BENCH AT TYPICAL
sim: install
	$(MAKE) --no-print-directory all
	signoff sim signoff/channel.toml train --corner tt

# OWN TESTS
test: all
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration runs whole; the verdict is the last line of each run.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst.
crossings: all
	bash signoff/crossings/run.sh build/crossings

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: install
	$(MAKE) --no-print-directory all sizing test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
