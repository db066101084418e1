#!/usr/bin/env python3
"""Waveform measurements of the converter and sampling benches."""

import argparse
import math
import os
import sys

BITS = 8


class MeasureError(Exception):
    pass


# ideal quantiser

def lsb(vrefp, vrefm, bits=BITS):
    if not vrefp > vrefm:
        raise MeasureError(f"reference span is not positive: vrefp={vrefp} vrefm={vrefm}")
    return 2.0 * (vrefp - vrefm) / 2 ** bits


def ideal_code(vin, vrefp, vrefm, bits=BITS):
    """Offset-binary code of a differential input, full scale +-(vrefp - vrefm)."""
    if not math.isfinite(vin):
        raise MeasureError(f"input is not a number: {vin}")
    code = math.floor(vin / lsb(vrefp, vrefm, bits) + 2 ** (bits - 1))
    return min(max(code, 0), 2 ** bits - 1)


# wrdata tables

def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    table = {name: [] for name in columns}
    index = {name: header.index(name.lower()) for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name in columns:
            try:
                value = float(row[index[name]])
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{row[index[name]]}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {value}")
            table[name].append(value)
    time = table[columns[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return table


# edges and levels

def crossings(time, values, threshold, falling):
    """Interpolated times at which values cross threshold in one direction."""
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1], values[i]
        if falling and before >= threshold > after or not falling and before < threshold <= after:
            share = (threshold - before) / (after - before)
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def logic_level(value, vdd):
    """A digital output read as 0 or 1; a level more than 10% from both rails is an error."""
    if value < 0.1 * vdd:
        return 0
    if value > 0.9 * vdd:
        return 1
    raise MeasureError(f"logic level {value:.3f} V is not within 10% of a rail (vdd {vdd} V)")


# conversions

def conversions(table, vdd, bit_names, period=1e-6, sample="sample", valid="dvalid", source="vsrc"):
    """(sampling time, source at that time, code) for every DVALID pulse.

    The ideal quantiser samples the source at the falling edge of SAMPLE, and each
    DVALID pulse carries the code of the latest sampling edge before it.
    """
    time = table["time"]
    edges = crossings(time, table[sample], vdd / 2, falling=True)
    starts = crossings(time, table[valid], vdd / 2, falling=False)
    ends = crossings(time, table[valid], vdd / 2, falling=True)
    for earlier_edge, later_edge in zip(edges, edges[1:]):
        if abs(later_edge - earlier_edge - period) > 2e-9:
            raise MeasureError(f"sampling edges at {earlier_edge:.4g} and {later_edge:.4g} s are not "
                               f"one period apart: the logic may have counted extra clock edges")
    records = []
    for start in starts:
        after = [end for end in ends if end > start]
        if not after:
            raise MeasureError(f"DVALID rising at {start:.4g} s never falls")
        middle = 0.5 * (start + after[0])
        earlier = [edge for edge in edges if edge < start]
        if not earlier:
            raise MeasureError(f"DVALID at {start:.4g} s follows no sampling edge")
        code = 0
        for name in bit_names:
            code = 2 * code + logic_level(value_at(time, table[name], middle), vdd)
        taken = earlier[-1]
        records.append((taken, value_at(time, table[source], taken), code))
    return records


def code_errors(records, vrefp, vrefm):
    return [code - ideal_code(vin, vrefp, vrefm) for _, vin, code in records]


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise MeasureError("no conversion to judge")
    return max(errors, key=abs)


def wake(table, vdd, bit_names, enable="en", valid="dvalid"):
    """Time from EN rising to the first DVALID, and the first code against the last one."""
    time = table["time"]
    rises = crossings(time, table[enable], vdd / 2, falling=False)
    if len(rises) != 1:
        raise MeasureError(f"EN rises {len(rises)} times, the wake run needs exactly one")
    starts = [t for t in crossings(time, table[valid], vdd / 2, falling=False) if t > rises[0]]
    ends = crossings(time, table[valid], vdd / 2, falling=True)
    if len(starts) < 3:
        raise MeasureError(f"{len(starts)} conversions after EN, the steady state needs at least 3")
    codes = []
    for start in starts:
        after = [end for end in ends if end > start]
        if not after:
            raise MeasureError(f"DVALID rising at {start:.4g} s never falls")
        middle = 0.5 * (start + after[0])
        code = 0
        for name in bit_names:
            code = 2 * code + logic_level(value_at(time, table[name], middle), vdd)
        codes.append(code)
    return starts[0] - rises[0], codes


# settling

def settled_after(time, values, start, end, target, band):
    """Time from start to the last entry into target +- band before end.

    The entry is interpolated between the time points on either side, so the
    result does not hang on the step size. A trace that never leaves the band
    in the window, or is still outside it at the window's end, is an error.
    """
    inside = [i for i, t in enumerate(time) if start < t < end]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two time points between {start:.4g} and {end:.4g} s")
    outside = [i for i in inside if abs(values[i] - target) > band]
    if not outside:
        raise MeasureError(f"the trace never leaves {target:.4g} +- {band:.3g} between {start:.4g} and {end:.4g} s")
    last = outside[-1]
    if last == inside[-1]:
        raise MeasureError(f"the trace is still outside {target:.4g} +- {band:.3g} at {end:.4g} s")
    before = abs(values[last] - target) - band
    after = abs(values[last + 1] - target) - band
    share = before / (before - after)
    return time[last] + share * (time[last + 1] - time[last]) - start


# The sampling deck's input steps, at the times of its PWL sources: 10 mV at
# each level through the 500 ohm source, settled to 0.1 LSB a side
# (0.234 mV). The time constant is the settling time over
# ln(10 / 0.234) = 3.75. Then the MSB-1 DAC step, settled to 0.1 LSB
# differential (0.47 mV) of its value 39.5 ns later. The exchange shift
# compares the two large samples just before their C6 steps, both 124.5 ns
# after their sampling edges, with the preamplifier saturated the same way in
# the comparator's frame.
TRACK_STEPS = [("low", 50.05e-9, 150e-9, 0.31), ("mid", 200.05e-9, 300e-9, 0.61), ("high", 350.05e-9, 400e-9, 0.89)]
TRACK_BAND = 0.234e-3
TRACK_LOG = 3.75
DAC_STEP = (563.0e-9, 602.5e-9)
DAC_BAND = 0.47e-3
EXCHANGE = (999.5e-9, 1437.0e-9)


def tracking(table, steps=TRACK_STEPS):
    """Time constant at each level, and the worst of them."""
    time, plate = table["time"], table["plate"]
    taus = {name: settled_after(time, plate, start, end, level, TRACK_BAND) / TRACK_LOG
            for name, start, end, level in steps}
    return max(taus.values()), taus


def dac_settling(table, step=DAC_STEP):
    time, dac = table["time"], table["dac"]
    start, end = step
    final = value_at(time, dac, end)
    return settled_after(time, dac, start, end, final, DAC_BAND)


def exchange_shift(table, window=EXCHANGE):
    """Top-plate difference left by the rail exchange, signed: the flipped
    sample's against the plain sample's at the same point of the cycle.

    The saturated preamplifier outputs pull the DAC top plates through the
    DAC devices' gate-drain capacitance, by about 1.5 mV, and the pull goes
    to whichever plate holds the gate beside the low output. The exchange
    moves that gate to the other plate, so a reading across the exchange in
    one sample counts the pull twice, although it vanishes once the outputs
    balance near a decision. After the exchange the gate beside the low
    output sits on the same plate in both samples, so the pull cancels in
    the difference.
    """
    time, dac = table["time"], table["dac"]
    plain, flipped = window
    return value_at(time, dac, flipped) - value_at(time, dac, plain)


# command line

def corner_value(name, given):
    if given is not None:
        return given
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"{name} is neither given nor in SIGNOFF_{name.upper()}")
    return float(text)


def bit_columns(prefix):
    return [f"{prefix}{bit}" for bit in range(BITS - 1, -1, -1)]


def codes_command(args, path, folder):
    vdd = corner_value("vdd", args.vdd)
    vrefp = corner_value("vrefp", args.vrefp)
    vrefm = corner_value("vrefm", args.vrefm)
    columns = ["time", "sample", "dvalid", "vsrc"] + bit_columns("dout")
    table = read_table(path, columns)
    records = conversions(table, vdd, bit_columns("dout"))[args.skip:]
    if len(records) != args.expect:
        raise MeasureError(f"{len(records)} conversions after the first {args.skip}, expected {args.expect}")
    errors = code_errors(records, vrefp, vrefm)
    if args.records:
        with open(os.path.join(folder, args.records), "w") as handle:
            handle.write("sampled_s,vin_v,code,ideal,error_lsb\n")
            for (taken, vin, code), error in zip(records, errors):
                handle.write(f"{taken:.6e},{vin:.6f},{code},{code - error},{error}\n")
    return [(args.name, abs(worst(errors))), ("conversions", len(records))]


def wake_command(args, path, folder):
    vdd = corner_value("vdd", args.vdd)
    table = read_table(path, ["time", "en", "dvalid"] + bit_columns("dout"))
    delay, codes = wake(table, vdd, bit_columns("dout"))
    return [("first_valid_us", delay * 1e6), ("first_error_lsb", abs(codes[0] - codes[-1])),
            ("first_code", codes[0]), ("steady_code", codes[-1])]


def settling_command(args, path, folder):
    table = read_table(path, ["time", "plate", "dac"])
    worst_tau, taus = tracking(table)
    figures = [("tracking_ns", worst_tau * 1e9)]
    figures += [(f"tracking_{name}_ns", tau * 1e9) for name, tau in taus.items()]
    figures.append(("settle_ns", dac_settling(table) * 1e9))
    figures.append(("flip_shift_mv", abs(exchange_shift(table)) * 1e3))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="code error against the ideal quantiser")
    codes.add_argument("--name", required=True, help="figure name for the largest code error")
    codes.add_argument("--expect", type=int, required=True, help="conversions the run must hold")
    codes.add_argument("--skip", type=int, default=0, help="leading conversions left out")
    codes.add_argument("--vrefp", type=float)
    codes.add_argument("--vrefm", type=float)
    codes.add_argument("--records", help="CSV of every conversion, beside the table")
    waking = commands.add_parser("wake", help="first conversion after enable")
    settling = commands.add_parser("settling", help="tracking time constant, DAC settling and exchange shift of the sampling deck")
    for command in (codes, waking, settling):
        command.add_argument("table", help="wrdata file, relative to SIGNOFF_DIR when that is set")
        if command is not settling:
            command.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, args.table)
    try:
        handler = {"codes": codes_command, "wake": wake_command, "settling": settling_command}[args.command]
        figures = handler(args, path, folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
