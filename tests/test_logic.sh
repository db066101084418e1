#!/usr/bin/env bash
# sar_ctrl, trim_tester and the offset bench's search: benches, d_cosim decks and the standard-cell netlist
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run_dir=${LOGIC_RUN_DIR:-$root/build/test_logic}
mkdir -p "$run_dir"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export TMPDIR=/tmp

passed=0
failed=0

pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1"; }

# Adds a bench's own "N passed, M failed" line to the totals
bench() {
  local name=$1 log=$2 line
  line=$(grep -E "^$name: [0-9]+ passed, [0-9]+ failed" "$log" | tail -1)
  if [ -z "$line" ]; then
    fail "$name (no summary line, see $log)"
    return
  fi
  local p f
  p=$(echo "$line" | sed -E 's/.*: ([0-9]+) passed.*/\1/')
  f=$(echo "$line" | sed -E 's/.*passed, ([0-9]+) failed.*/\1/')
  passed=$((passed + p))
  failed=$((failed + f))
  grep -E "^(FAIL|NOT RUN)" "$log" | sed "s/^/  $name: /"
  echo "$line"
}

# Value of "name = number" in an ngspice log, empty if absent
value() {
  grep -oE "^$1 *= *[-+0-9.eE]+" "$2" | tail -1 | sed -E 's/.*= *//'
}

# within VALUE LOW HIGH
within() {
  [ -n "$1" ] && awk -v v="$1" -v lo="$2" -v hi="$3" 'BEGIN { exit !(v >= lo && v <= hi) }'
}

rtl_files="rtl/sar_ctrl.sv rtl/clock_gate.sv"

# Builds
if make -s -f rtl/Makefile rtl > "$run_dir/make_rtl.log" 2>&1; then
  pass "make rtl"
else
  fail "make rtl (see $run_dir/make_rtl.log)"
fi

# Icarus benches
mkdir -p build/tb
if iverilog -g2012 -s tb_sar_ctrl -o build/tb/tb_sar_ctrl.vvp tb/tb_sar_ctrl.sv $rtl_files \
     > "$run_dir/tb_sar_ctrl.log" 2>&1; then
  vvp -n build/tb/tb_sar_ctrl.vvp >> "$run_dir/tb_sar_ctrl.log" 2>&1
fi
bench tb_sar_ctrl "$run_dir/tb_sar_ctrl.log"

if iverilog -g2012 -s tb_trim_tester -o build/tb/tb_trim_tester.vvp tb/tb_trim_tester.sv \
     tb/trim_tester.sv $rtl_files > "$run_dir/tb_trim_tester.log" 2>&1; then
  vvp -n build/tb/tb_trim_tester.vvp >> "$run_dir/tb_trim_tester.log" 2>&1
fi
bench tb_trim_tester "$run_dir/tb_trim_tester.log"

if iverilog -g2012 -s tb_threshold_search -o build/tb/tb_threshold_search.vvp tb/tb_threshold_search.sv \
     tb/threshold_search.sv > "$run_dir/tb_threshold_search.log" 2>&1; then
  vvp -n build/tb/tb_threshold_search.vvp >> "$run_dir/tb_threshold_search.log" 2>&1
fi
bench tb_threshold_search "$run_dir/tb_threshold_search.log"

# Verilator benches
for top in tb_sar_ctrl tb_trim_tester; do
  sources="tb/$top.sv $rtl_files"
  [ "$top" = tb_trim_tester ] && sources="tb/$top.sv tb/trim_tester.sv $rtl_files"
  log="$run_dir/verilator_$top.log"
  # Verilator does not make a missing parent of its -Mdir.
  mkdir -p "build/verilator/$top"
  if verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module "$top" \
       -Mdir "build/verilator/$top" -o "$top" $sources > "$log" 2>&1; then
    "build/verilator/$top/$top" > "$log.run" 2>&1
  fi
  touch "$log.run"
  bench "$top" "$log.run"
done

# d_cosim smoke deck
# ngspice lowercases sim_args, so the decks reach the .vvp files by a path
# relative to the run folder, which holds no capitals of the clone's path.
rtl_from_run=$(realpath --relative-to="$run_dir" "$root/build/rtl")
log="$run_dir/cosim_smoke.log"
sed "s#\"build/rtl/#\"$rtl_from_run/#" tb/cosim_smoke.sp > "$run_dir/cosim_smoke.sp"
(cd "$run_dir" && timeout 300 ngspice -b cosim_smoke.sp > "$log" 2>&1)
edges=$(value dvalid_edges "$log")
dout7=$(value dout7 "$log")
rh6=$(value rh6 "$log")
if within "$edges" 22.9 23.1 && within "$dout7" 1.1 1.3 && within "$rh6" 1.1 1.3; then
  pass "d_cosim smoke (first dvalid $edges periods after the first edge)"
else
  fail "d_cosim smoke (dvalid_edges '$edges', dout7 '$dout7', rh6 '$rh6', see $log)"
fi

# trim_tester through d_cosim
# The comparator threshold is (code - 15.5) x 1.97 mV and the offset is
# +11.3 mV, so the search must end at code 21.
log="$run_dir/trim_cosim.log"
cat > "$run_dir/trim_cosim.sp" <<DECK
* trim_tester through d_cosim against a behavioural comparator
vclk clk 0 pulse(0 1.2 31.25n 100p 100p 31.15n 62.5n)
ain [clk dtest] [clk_d dtest_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
atester [clk_d dtest_d] [test_d t4_d t3_d t2_d t1_d t0_d done_d] tester
.model tester d_cosim simulation="ivlng" sim_args=["$rtl_from_run/trim_tester.vvp"] delay=10p
aout [test_d t4_d t3_d t2_d t1_d t0_d done_d] [test t4 t3 t2 t1 t0 done] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p
bcode code 0 v = (v(t4)*16 + v(t3)*8 + v(t2)*4 + v(t1)*2 + v(t0)) / 1.2
bdecide decide 0 v = (11.3m > (v(code) - 15.5) * 1.97m) ? 1.2 : 0
ain2 [decide clk] [decide_d clk_b_d] to_digital
ainv clk_b_d clkn_d inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p
astrobe decide_d clkn_d null null dq_d null strobe
.model strobe d_dff clk_delay=10p set_delay=10p reset_delay=10p
adq [dq_d] [dtest] to_analog
.control
set num_threads=1
tran 100p 8u
meas tran t_done when v(done)=0.6 rise=1
meas tran trim_value find v(code) at=7.9u
.endc
.end
DECK
(cd "$run_dir" && timeout 300 ngspice -b trim_cosim.sp > "$log" 2>&1)
code=$(value trim_value "$log")
t_done=$(value t_done "$log")
if within "$code" 20.9 21.1 && within "$t_done" 1e-6 7.9e-6; then
  pass "trim_tester through d_cosim (code $code)"
else
  fail "trim_tester through d_cosim (code '$code', done at '$t_done', see $log)"
fi

# Standard-cell netlist
if make -s -f rtl/Makefile netlist > "$run_dir/make_netlist.log" 2>&1; then
  pass "make netlist ($(grep -o '[0-9]* flip-flops' "$run_dir/make_netlist.log"))"
else
  fail "make netlist (see $run_dir/make_netlist.log)"
fi

# Gate-level netlist under tb_sar_ctrl
# The kit's cell models drive their delayed_* copies from specify blocks,
# which Icarus rejects, so a copy without specify ties each one to its pin.
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
log="$run_dir/tb_sar_ctrl_gates.log"
python3 - "$cells/sg13g2_stdcell.v" "$run_dir/sg13g2_cells_zero_delay.v" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.S | re.M)
def tie(match):
    names = [n.strip() for n in match.group(1).split(",")]
    return "\n".join(f"\twire {n} = {n[len('delayed_'):]};" for n in names)
text = re.sub(r"^\s*wire\s+(delayed_[^;]*);", tie, text, flags=re.M)
open(sys.argv[2], "w").write(text)
PY
if iverilog -g2012 -s tb_sar_ctrl -o build/tb/tb_sar_ctrl_gates.vvp tb/tb_sar_ctrl.sv \
     build/synth/sar_ctrl.v "$run_dir/sg13g2_cells_zero_delay.v" "$cells/sg13g2_udp.v" \
     > "$log" 2>&1; then
  vvp -n build/tb/tb_sar_ctrl_gates.vvp >> "$log" 2>&1
fi
bench tb_sar_ctrl "$log"

# Netlist transient at tt with cmp high, so the first code is 255
# One conversion after the wake takes about a minute of CPU.
log="$run_dir/netlist_smoke.log"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run_dir/.spiceinit"
cat > "$run_dir/netlist_smoke.sp" <<DECK
* sar_ctrl standard-cell netlist, constant cmp, tt
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $root/build/synth/sar_ctrl.spice
vddd vddd 0 1.2
vssd vssd 0 0
vclk clk 0 pulse(0 1.2 31.25n 200p 200p 31.05n 62.5n)
ven en 0 pwl(0 0 100n 0 100.2n 1.2)
vtest test 0 0
vcmp cmp 0 1.2
xctrl vddd vssd clk en test cmp sample dacrst flip latch
+ rh6 rh5 rh4 rh3 rh2 rh1 rh0 rl6 rl5 rl4 rl3 rl2 rl1 rl0
+ d7 d6 d5 d4 d3 d2 d1 d0 dvalid dtest sar_ctrl_cells
.control
set num_threads=1
option klu method=gear reltol=1e-3
save sample dvalid d7 d0 rh6 rh0 flip
tran 1n 1.7u
meas tran t_dvalid_rise when v(dvalid)=0.6 rise=1
meas tran t_dvalid_fall when v(dvalid)=0.6 fall=1
meas tran t_sample_rise when v(sample)=0.6 rise=1
meas tran t_sample_fall when v(sample)=0.6 fall=1
meas tran v_rh6 find v(rh6) at=1.4u
meas tran v_dout7 find v(d7) at=1.63u
meas tran v_dout0 find v(d0) at=1.63u
meas tran v_rh0 find v(rh0) at=1.63u
meas tran v_flip find v(flip) at=1.63u
let dvalid_edge = (t_dvalid_rise - 156.25n) / 62.5n
let dvalid_width = (t_dvalid_fall - t_dvalid_rise) / 62.5n
let sample_edge = (t_sample_rise - 156.25n) / 62.5n
let sample_cycles = (t_sample_fall - t_sample_rise) / 62.5n
print dvalid_edge dvalid_width sample_edge sample_cycles
.endc
.end
DECK
(cd "$run_dir" && timeout 1800 ngspice -b netlist_smoke.sp > "$log" 2>&1)
edge=$(value dvalid_edge "$log")
width=$(value dvalid_width "$log")
first=$(value sample_edge "$log")
sampling=$(value sample_cycles "$log")
rh6=$(value v_rh6 "$log")
rh0=$(value v_rh0 "$log")
dout7=$(value v_dout7 "$log")
dout0=$(value v_dout0 "$log")
flip=$(value v_flip "$log")
if within "$edge" 22.9 23.1 && within "$width" 0.95 1.05 && within "$first" 9.9 10.1 \
   && within "$sampling" 3.95 4.05 && within "$rh6" 1.1 1.3 && within "$rh0" 1.1 1.3 \
   && within "$dout7" 1.1 1.3 && within "$dout0" 1.1 1.3 && within "$flip" -0.1 0.1; then
  pass "standard-cell netlist transient"
else
  fail "standard-cell netlist transient (dvalid_edge '$edge', width '$width', sample_edge '$first', sample '$sampling', rh6 '$rh6', rh0 '$rh0', dout7 '$dout7', dout0 '$dout0', flip '$flip', see $log)"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
