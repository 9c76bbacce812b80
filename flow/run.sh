#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "${1:-build/flow}"
work=$(cd "${1:-build/flow}" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp

for tool in yosys openroad sta klayout; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on the PATH" >&2; exit 1; }
done

# Every run starts empty, so that no stale result is reported.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/pcp_ctrl.v"

# NETLIST
netlist=$root/build/rtl/pcp_ctrl.json
if [ ! -f "$netlist" ] || [ "$netlist" -ot "$root/rtl/pcp_ctrl.sv" ]; then
  echo "flow: $netlist is missing or older than rtl/pcp_ctrl.sv (make rtl)" >&2
  exit 1
fi

# The release synchroniser's constant input needs a tie cell in the layout.
yosys -q -p "read_json $netlist; splitnets; opt_clean -purge; \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  write_verilog -noattr -nohex -nodec $work/pcp_ctrl.v"

# FLOW
# The tools are on the PATH, not under $FLOW_HOME/../tools.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish
