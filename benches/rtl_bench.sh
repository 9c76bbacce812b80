#!/usr/bin/env bash
set -euo pipefail

cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/rtl/bench}"
mkdir -p "$work"

# BUILD
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s tb_ctrl -o "$work/tb_ctrl.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  rtl/pcp_ctrl.sv model/pcp_channel_model.sv rtl/tb_ctrl.sv

# RUN
status=0
vvp -n "$work/tb_ctrl.vvp" > "$work/tb_ctrl.log" 2>&1 || status=$?
cat "$work/tb_ctrl.log"
if [ "$status" -ne 0 ]; then
  echo "rtl_bench: the simulation stopped with status $status" >&2
  exit 1
fi

# A run that ends without the figure has not finished.
grep -q '^failures = [0-9][0-9]*$' "$work/tb_ctrl.log" || {
  echo "rtl_bench: the bench printed no failures" >&2
  exit 1
}
