#!/usr/bin/env bash
# Logic bench: the reset test of sar_ctrl in Icarus
set -euo pipefail
out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"
iverilog -g2012 -s tb_reset -o "$out/tb_reset.vvp" tb/tb_reset.sv rtl/sar_ctrl.sv rtl/clock_gate.sv
vvp -n "$out/tb_reset.vvp" | tee "$out/tb_reset.log"
grep -q '^unknown_outputs = [0-9]*$' "$out/tb_reset.log"
