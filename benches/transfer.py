#!/usr/bin/env python3
"""Transfer bench: 32 DC levels over the full scale, in four runs of the whole
macro at once, each waking the macro and converting eight levels."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, bit_columns, code_errors, conversions, read_table, worst  # noqa: E402
from runs import BenchError, local_macro, run_parallel, standard_cells  # noqa: E402

LSB = 0.0046875

# levels in LSB from mid-scale; the ideal code is floor(x + 128)
LEVELS = [
    0.3, -0.3,                     # both sides of the flip transition
    -63.7, 63.7, -64.3, 64.3,      # both sides of 63/64 and 191/192
    -127.5, 127.5, -126.5, 126.5,  # codes 0 to 2 and 253 to 255
    -125.5, 125.5,
    -132.0, 132.0,                 # over range, 0.62 V
    -21.33, 21.5,                  # -0.1 V reads 106
    -112.5, 112.5, -96.5, 96.5, -85.5, 85.5, -50.5, 50.5,
    -40.5, 40.5, -31.5, 31.5, -10.5, 10.5, -2.5, 2.5,
]
PARTS = 4

# First sampling edge 1.0 us after EN: 2 synchroniser and 8 wake cycles, then
# 4 tracking cycles. The code of each sample comes 9 cycles after it, with
# DVALID in cycle 13. TRIM 16 is the code next to zero correction.
TEN = 100e-9
TFIRST = TEN + 0.9e-6
TRIM = 16


def parts(levels=LEVELS, count=PARTS):
    size = len(levels) // count
    if size * count != len(levels):
        raise BenchError(f"{len(levels)} levels do not split into {count} equal runs")
    return [levels[k * size:(k + 1) * size] for k in range(count)]


def staircase(levels):
    """Half the differential level, held from tfirst + (n - 0.375) us and sampled at
    tfirst + n us. Conversion 0 samples mid-scale while the macro wakes.

    Each level steps at the start of cycle 14 of the conversion before, an
    idle cycle after d0 (cycle 12) and DVALID (cycle 13), so that no decision
    follows the step.
    """
    lines = ["vhalf half 0 pwl(0 0"]
    previous = "0"
    for n, level in enumerate(levels, start=1):
        held = f"{level * LSB * 0.5:.7f}"
        start = f"tfirst + {n - 0.375:.3f}e-6"
        lines.append(f"+ {{{start}}} {previous} {{{start} + 1e-9}} {held}")
        previous = held
    lines.append("+ )")
    return "\n".join(lines)


def deck(header, netlist, root, levels, part):
    stop = TFIRST + (len(levels) + 0.75) * 1e-6
    dout = " ".join(bit_columns("dout"))
    return f"""transfer: levels {part * len(levels) + 1} to {(part + 1) * len(levels)} of {len(LEVELS)} at the typical corner
{header}
.include {standard_cells()}
.include {netlist}
.param ten={TEN} tfirst={TFIRST} trim={TRIM}
* The whole macro runs at the default reltol to keep the run short. Benches
* that resolve fractions of a millivolt keep the configuration's 1e-4.
.options reltol=1e-3
.include {root}/benches/harness.inc
.include dut.inc
{staircase(levels)}
.tran 2n {stop:.6e} uic

.control
set num_threads=1
save v(xdut.xfront.sample) dvalid en srcp srcn {dout}
run
let sample = v(xdut.xfront.sample)
let vsrc = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt sample dvalid vsrc {dout} en
.endc
.end
"""


def records(folders, levels, vdd):
    """Conversions of every run after its first, in the order of the levels."""
    found = []
    for folder, expected in zip(folders, levels):
        table = read_table(os.path.join(folder, "transfer.txt"),
                           ["time", "sample", "dvalid", "vsrc"] + bit_columns("dout"))
        taken = conversions(table, vdd, bit_columns("dout"))[1:]
        if len(taken) != len(expected):
            raise BenchError(f"{folder}: {len(taken)} conversions after the first, expected {len(expected)}")
        found += taken
    return found


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vrefp = float(os.environ["SIGNOFF_VREFP"])
        vrefm = float(os.environ["SIGNOFF_VREFM"])
    except KeyError as missing:
        print(f"transfer: {missing} is not set", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        with open(header_path) as handle:
            header = handle.read()
        levels = parts()
        folders = [os.path.join(folder, f"part{k + 1}") for k in range(len(levels))]
        runs = []
        for k, (part, chunk) in enumerate(zip(folders, levels)):
            os.makedirs(part, exist_ok=True)
            local_macro(part, root)
            runs.append((deck(header, netlist, root, chunk, k), part, "transfer"))
        run_parallel(runs)
        found = records(folders, levels, vdd)
        errors = code_errors(found, vrefp, vrefm)
        with open(os.path.join(folder, "transfer_codes.csv"), "w") as handle:
            handle.write("sampled_s,vin_v,code,ideal,error_lsb\n")
            for (taken, vin, code), error in zip(found, errors):
                handle.write(f"{taken:.6e},{vin:.6f},{code},{code - error},{error}\n")
        largest = abs(worst(errors))
    except (BenchError, MeasureError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    print(f"code_error_lsb = {largest}")
    print(f"conversions = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
