#!/usr/bin/env python3
"""Preamplifier time constant, residue and gain of one mismatch sample at its own trimmed code."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import offset  # noqa: E402
from runs import BenchError, printed, run_ngspice  # noqa: E402

FIGURES = ("trim_code", "tau_ns", "residue_mv", "gain")

# Stimulus and strobes of benches/preamp.sp up to the end of its time
# constant step: +-0.3 V steps back to 1 mV for the residue, then 1 mV to
# -1 mV for the time constant.
STEPS = """vdiff diff 0 dc 0 pwl(0 0 0.5u 0 0.501u 0.3 1.5u 0.3 1.501u 1m 2.5u 1m
+ 2.501u -0.3 3.5u -0.3 3.501u 1m 4.5u 1m 4.501u -1m 5.5u -1m)"""

STROBES = """* one strobe settles the set-reset latch, two fall where the residue steps back
vlatch latchs 0 pwl(0 0 0.2u 0 0.2005u {vdd} 0.25u {vdd} 0.2505u 0
+ 1.4695u 0 1.47u {vdd} 1.5005u {vdd} 1.501u 0 3.4695u 0 3.47u {vdd} 3.5005u {vdd} 3.501u 0)"""


def preamp_deck(header, netlist, root, code):
    bits = [(code >> bit) & 1 for bit in range(5)]
    trims = "\n".join(f"vtrim{bit} TRIM{bit} 0 {{{bits[bit]} * vdd}}" for bit in range(4, -1, -1))
    return f"""preamp over mismatch: time constant, residue and gain at trim code {code}
{header}
.include {netlist}
{offset.fixture(root, "0", "500", STROBES)}
* held inputs at VCM +- diff/2, DAC at zero, as in the preamp bench
{STEPS}
einp srcinp VCM diff 0 0.5
einn srcinn VCM diff 0 -0.5
vdacp srcdacp VCM 0
vdacn srcdacn VCM 0
vflip FLIP 0 0
{trims}

.control
set num_threads=1

* gain at the zero crossing; at its trimmed code a sample's preamplifier
* threshold also carries the StrongARM's offset, up to about 15 mV off
dc vdiff -32m 32m 0.01m
let vo = v(xcmp.outr) - v(xcmp.outl)
let slope = deriv(vo)
meas dc gain_dc find slope when vo=0
set gain_value = $&gain_dc

tran 0.05n 5.5u 0 0.2n
let vo = v(xcmp.outr) - v(xcmp.outl)

* residue 23 ns after each full-scale step, against the settled output
meas tran vo_after_pos find vo at=1.524u
meas tran vo_settled_pos find vo at=2.49u
meas tran vo_after_neg find vo at=3.524u
meas tran vo_settled_neg find vo at=4.49u
let residue_pos = abs(vo_after_pos - vo_settled_pos)
let residue_neg = abs(vo_after_neg - vo_settled_neg)
let residue_mv = 1000*max(residue_pos, residue_neg)/$gain_value

* time constant from the decay of the 2 mV step between 5 and 15 ns
meas tran vo_end find vo at=5.49u
meas tran vo_5 find vo at=4.506u
meas tran vo_15 find vo at=4.516u
let tau_ns = 10/ln((vo_5 - vo_end)/(vo_15 - vo_end))
let gain = $gain_value

echo "preamp_tau_ns = $&tau_ns"
echo "preamp_residue_mv = $&residue_mv"
echo "preamp_gain = $&gain"
.endc
.end
"""


def figure(log, name):
    value = printed(log, name)
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} = {value} is not a positive number")
    return value


def bench():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"preamp_mismatch: {missing} is not set", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        with open(header_path) as handle:
            header = handle.read()

        # the production trim at 27 C and 1.2 V, in the offset bench's own deck
        code = offset.production_trim(offset.trim_header(header), netlist, root, folder)

        log = run_ngspice(preamp_deck(header, netlist, root, code), folder, "preamp")
        found = {name: figure(log, f"preamp_{name}") for name in ("tau_ns", "residue_mv", "gain")}
    except BenchError as error:
        print(f"preamp_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"tau_ns = {found['tau_ns']:.4f}")
    print(f"residue_mv = {found['residue_mv']:.4f}")
    print(f"gain = {found['gain']:.4f}")
    return 0


# table of a whole run

def read_runs(folder):
    """Figures of every sample's run folder, by sample number."""
    if not os.path.isdir(folder):
        raise BenchError(f"no run folder {folder}")
    runs = {}
    for name in sorted(os.listdir(folder)):
        found = re.search(r"_sample_(\d+)$", name)
        if not found:
            continue
        path = os.path.join(folder, name, "command.log")
        if not os.path.isfile(path):
            raise BenchError(f"{name}: no command.log")
        with open(path) as handle:
            values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", handle.read()))
        run = {}
        for key in FIGURES:
            if key not in values:
                raise BenchError(f"{name}: the run printed no {key}")
            try:
                run[key] = float(values[key])
            except ValueError:
                raise BenchError(f"{name}: {key} = {values[key]} is not a number") from None
            if not math.isfinite(run[key]):
                raise BenchError(f"{name}: {key} = {values[key]} is not a number")
        runs[int(found.group(1))] = run
    return runs


def worst(runs, key):
    """The sample with the largest value of a figure, and that value."""
    if not runs:
        raise BenchError("no runs")
    sample = max(sorted(runs), key=lambda number: runs[number][key])
    return sample, runs[sample][key]


def table(runs, samples):
    if sorted(runs) != list(range(1, samples + 1)):
        raise BenchError(f"expected samples 1 to {samples}, found {sorted(runs)}")
    lines = ["| sample | trim code | tau_ns | residue_mv | gain |", "|---|---|---|---|---|"]
    for sample in sorted(runs):
        run = runs[sample]
        lines.append(f"| {sample} | {int(run['trim_code'])} | {run['tau_ns']:.2f} | {run['residue_mv']:.3f} | {run['gain']:.2f} |")
    tau_sample, tau = worst(runs, "tau_ns")
    residue_sample, residue = worst(runs, "residue_mv")
    lines += ["", f"Worst time constant {tau:.2f} ns (sample {tau_sample}), worst residue {residue:.3f} mV (sample {residue_sample})."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return bench()
    if len(argv) != 4 or argv[0] != "table" or not argv[3].isdigit():
        print("usage: preamp_mismatch.py [table RUNS OUT SAMPLES]", file=sys.stderr)
        return 2
    try:
        text = table(read_runs(argv[1]), int(argv[3]))
    except BenchError as error:
        print(f"preamp_mismatch: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
