#!/usr/bin/env bash
set -euo pipefail

cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/rtl/reset}"
mkdir -p "$work"

# BUILD
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s tb_reset -o "$work/tb_reset.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" rtl/pcp_ctrl.sv rtl/tb_reset.sv

# RUN
status=0
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log" 2>&1 || status=$?
cat "$work/tb_reset.log"
if [ "$status" -ne 0 ]; then
  echo "rtl_reset: the simulation stopped with status $status" >&2
  exit 1
fi

# A run that ends without the figure has not finished.
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/tb_reset.log" || {
  echo "rtl_reset: the reset test printed no unknown_outputs" >&2
  exit 1
}
