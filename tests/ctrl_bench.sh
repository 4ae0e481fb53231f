#!/usr/bin/env bash
# Logic bench: tests/ctrl_tb.sv on the RTL of kird_ctrl, then on its routed netlist
set -euo pipefail

out=${SIGNOFF_DIR:-build/ctrl_bench}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
routed=build/flow/results/sky130hd/kird_ctrl/base/6_final.v
mkdir -p "$out"

echo "RTL, rtl/kird_ctrl.sv"
iverilog -g2012 -Wall -Wno-timescale -s ctrl_tb -o "$out/ctrl_rtl.vvp" tests/ctrl_tb.sv rtl/kird_ctrl.sv
vvp -N "$out/ctrl_rtl.vvp"

# The kit's functional cell models, with a unit delay on each cell
echo "routed netlist, $routed"
if [ ! -f "$routed" ]; then
    echo "$routed is missing: run make ctrl" >&2
    exit 1
fi
iverilog -g2012 -s ctrl_tb -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/ctrl_routed.vvp" \
    tests/ctrl_tb.sv "$routed" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -N "$out/ctrl_routed.vvp"
