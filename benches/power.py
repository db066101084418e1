#!/usr/bin/env python3
"""Power bench: the macro at 1 MS/s, as an analog run and a standard-cell logic run
on the same stimulus, their powers added."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, logic_level, read_table, value_at  # noqa: E402
from runs import BenchError, local_macro, printed, run_ngspice, standard_cells  # noqa: E402

TEN = 100e-9
TFIRST = TEN + 0.9e-6
LEVEL = 0.16
TRIM = 16
BITS = [f"dout{bit}" for bit in range(7, -1, -1)]

# One conversion is averaged in each run. The analog run starts a quarter
# conversion after the first DVALID, when the bias and the hold nodes have
# settled. The standard-cell logic costs about three times the analog part per
# microsecond, so its run ends after the first conversion, which it averages
# from the sampling edge. Its DOUT register also leaves the reset code there,
# which adds a few femtojoules.
WINDOW_DELAY = 0.25e-6
WINDOW = 1e-6
STOP = TFIRST + 2.0e-6
LOGIC_STOP = TFIRST + WINDOW + 20e-9

# sar_ctrl outputs and the front's drivers that load them in the macro
DRIVERS = [("sample", "buf_2"), ("dacrst", "buf_2"), ("flip", "buf_2"), ("latch", "buf_2")]
DRIVERS += [(f"rh{bit}", "buf_1") for bit in range(6, -1, -1)]
DRIVERS += [(f"rl{bit}", "buf_1") for bit in range(6, -1, -1)]


# decks

def analog_deck(header, netlist, root):
    dout = " ".join(BITS)
    return f"""power: analog part at 1 MS/s, conversion control co-simulated
{header}
.include {standard_cells()}
.include {netlist}
.param ten={TEN} tfirst={TFIRST} trim={TRIM} level={LEVEL}
* The whole macro runs at the default reltol, as the converter decks do.
.options reltol=1e-3
.include {root}/benches/harness.inc
.include dut.inc
vhalf half 0 {{level / 2}}
.tran 2n {STOP:.6e} uic

.control
set num_threads=1
save i(vvdda) i(vvddd) i(v.xrefp.vsrc) i(v.xrefm.vsrc) i(v.xvcm.vsrc) vdda xrefp.src xrefm.src xvcm.src
save dvalid xdut.cmp_r {dout}
run
meas tran tstart when v(dvalid)=0.6 rise=1
let t1 = tstart + {WINDOW_DELAY}
let t2 = t1 + {WINDOW}
meas tran ivdda avg i(vvdda) from=$&t1 to=$&t2
meas tran ivddd avg i(vvddd) from=$&t1 to=$&t2
meas tran irefp avg i(v.xrefp.vsrc) from=$&t1 to=$&t2
meas tran irefm avg i(v.xrefm.vsrc) from=$&t1 to=$&t2
meas tran ivcm avg i(v.xvcm.vsrc) from=$&t1 to=$&t2
meas tran supply find v(vdda) at=$&t1
meas tran vrefp find v(xrefp.src) at=$&t1
meas tran vrefm find v(xrefm.src) at=$&t1
meas tran vcm find v(xvcm.src) at=$&t1
* Sources report the current into their positive node, so delivered power is
* minus voltage times current.
let analog_uw = -ivdda * supply * 1e6
let front_uw = -ivddd * supply * 1e6
let references_uw = -(irefp * vrefp + irefm * vrefm + ivcm * vcm) * 1e6
echo "analog_uw = $&analog_uw"
echo "front_uw = $&front_uw"
echo "references_uw = $&references_uw"
echo "supply = $&supply"
let cmp = v(xdut.cmp_r)
set wr_singlescale
set wr_vecnames
wrdata analog.txt cmp dvalid {dout}
.endc
.end
"""


def decision_source(time, cmp, vdd, stop, edge=100e-12):
    """PWL of the decisions that the analog run's controller received, with clean edges.

    The record starts from uic, so the decision node settles first. The replay
    holds its first settled level from time zero.
    """
    settled = next((i for i, value in enumerate(cmp) if value < 0.1 * vdd or value > 0.9 * vdd), None)
    if settled is None:
        raise BenchError("the decision never reaches a logic level")
    time, cmp = time[settled:], cmp[settled:]
    level = logic_level(cmp[0], vdd)
    points = [(0.0, level)]
    for when in sorted(crossings(time, cmp, vdd / 2, falling=False) + crossings(time, cmp, vdd / 2, falling=True)):
        if when - edge / 2 <= points[-1][0]:
            raise BenchError(f"decision edges closer than {edge * 1e12:.0f} ps at {when:.4g} s")
        points.append((when - edge / 2, level))
        level = 1 - level
        points.append((when + edge / 2, level))
    if level != logic_level(cmp[-1], vdd):
        raise BenchError("the replayed decisions end at another level than the record")
    points.append((max(stop, points[-1][0] + edge), level))
    return " ".join(f"{when:.6e} {value * vdd:.4f}" for when, value in points)


def logic_deck(header, root, decisions, vdd):
    outputs = " ".join(f"{name}_q" for name, _ in DRIVERS)
    loads = "\n".join(f"xd{name} {name}_out {name}_q VFRONT 0 sg13g2_{kind}" for name, kind in DRIVERS)
    dout = " ".join(name.upper() for name in BITS)
    douts = "\n".join(f"c{name} {name.upper()} 0 5f" for name in BITS)
    return f"""power: conversion control as standard-cell transistors
{header}
.include {standard_cells()}
.include {root}/build/synth/sar_ctrl.spice
.param ten={TEN}
.options reltol=1e-3 gmin=1e-12 chgtol=1e-16

* The receivers and drivers of the front are powered apart, because the
* analog run counts them. Only sar_ctrl draws from VDDD here. With the logic
* as transistors a larger output step ran into "timestep too small".
vvddd VDDD 0 {{vdd}}
vvfront VFRONT 0 {{vdd}}

* clock as the harness makes it, and the decisions of the analog run
vclk clks 0 pulse(0 {{vdd}} 0 1n 1n 30.25n 62.5n)
rclk clks CLK 100
xrclk clk_r CLK VFRONT 0 sg13g2_buf_1
vcmp cmps 0 pwl({decisions})
xrcmp cmp_r cmps VFRONT 0 sg13g2_buf_1
ven ens 0 pwl(0 0 {{ten}} 0 {{ten + 1n}} {{vdd}})
ren ens EN 100
vtest TEST 0 0

xlogic VDDD 0 clk_r EN TEST cmp_r {outputs}
+ {dout} DVALID DTEST sar_ctrl_cells

* inputs of the front's drivers
{loads}
{douts}
cdvalid DVALID 0 5f
cdtest DTEST 0 5f
.tran 0.5n {LOGIC_STOP:.6e} uic

.control
set num_threads=1
save i(vvddd) dvalid {" ".join(BITS)}
run
meas tran ivddd avg i(vvddd) from={TFIRST:.6e} to={TFIRST + WINDOW:.6e}
let control_uw = -ivddd * {vdd} * 1e6
echo "control_uw = $&control_uw"
set wr_singlescale
set wr_vecnames
wrdata logic.txt dvalid {" ".join(BITS)}
.endc
.end
"""


# measurement

def codes(table, vdd, until):
    """Code at the middle of every DVALID pulse that ends before until."""
    time = table["time"]
    starts = crossings(time, table["dvalid"], vdd / 2, falling=False)
    ends = crossings(time, table["dvalid"], vdd / 2, falling=True)
    found = []
    for start in starts:
        after = [end for end in ends if end > start]
        if not after or after[0] > until:
            break
        middle = 0.5 * (start + after[0])
        code = 0
        for name in BITS:
            code = 2 * code + logic_level(value_at(time, table[name], middle), vdd)
        found.append(code)
    return found


def compare_codes(analog, logic):
    """The logic run must repeat the analog run's codes up to its own end."""
    if not logic:
        raise BenchError("the standard-cell logic gave no conversion")
    if len(analog) < len(logic) or logic != analog[:len(logic)]:
        raise BenchError(f"the standard-cell logic gave codes {logic} on the decisions that gave {analog}")


# runs

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"power: {missing} is not set", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        with open(header_path) as handle:
            header = handle.read()
        local_macro(folder, root)
        log = run_ngspice(analog_deck(header, netlist, root), folder, "analog")
        analog = read_table(os.path.join(folder, "analog.txt"), ["time", "cmp", "dvalid"] + BITS)
        decisions = decision_source(analog["time"], analog["cmp"], vdd, LOGIC_STOP)

        log_logic = run_ngspice(logic_deck(header, root, decisions, vdd), folder, "logic")
        logic = read_table(os.path.join(folder, "logic.txt"), ["time", "dvalid"] + BITS)
        compare_codes(codes(analog, vdd, STOP), codes(logic, vdd, LOGIC_STOP))

        analog_uw = printed(log, "analog_uw")
        front_uw = printed(log, "front_uw")
        references_uw = printed(log, "references_uw")
        control_uw = printed(log_logic, "control_uw")
        # IBIAS is counted as 1 uA from the supply
        bias_uw = printed(log, "supply") * 1.0
    except (BenchError, MeasureError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    logic_uw = front_uw + control_uw
    total = analog_uw + logic_uw + references_uw + bias_uw
    print(f"total_uw = {total:.4f}")
    print(f"analog_uw = {analog_uw:.4f}")
    print(f"logic_uw = {logic_uw:.4f}")
    print(f"control_uw = {control_uw:.4f}")
    print(f"front_uw = {front_uw:.4f}")
    print(f"references_uw = {references_uw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
