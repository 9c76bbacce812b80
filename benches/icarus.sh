#!/usr/bin/env bash
# Usage: bash benches/icarus.sh TOP FIGURE SOURCE... (runs TOP with the kit cells' Verilog models)
set -euo pipefail

top=$1
figure=$2
shift 2
cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/rtl/$top}"
mkdir -p "$work"

# BUILD
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s "$top" -o "$work/$top.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$@"

# RUN
status=0
vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || status=$?
cat "$work/$top.log"
if [ "$status" -ne 0 ]; then
  echo "$top: the simulation stopped with status $status" >&2
  exit 1
fi

# A run that ends without the figure has not finished.
grep -q "^$figure = [0-9][0-9]*\$" "$work/$top.log" || {
  echo "$top: the testbench printed no $figure" >&2
  exit 1
}
