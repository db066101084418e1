#!/usr/bin/env python3
"""Offset bench: the comparator and bias alone, trimmed by the production trim
tester at 27 C and 1.2 V, then measured at the corner's temperature and supply."""

import os
import re
import subprocess
import sys

TRIM_TEMP = 27
TRIM_VDD = 1.2
PERIOD = 62.5e-9

# measurement segments: (name, hold differential, physical DAC differential,
# FLIP, ramp span). The two large-residue segments put each pair 0.45 V apart,
# as the hold nodes and top plates are near a transition at +-0.5 V input
# after the attenuation. Their span is wider, because d adds to the offset
# there.
LARGE = 0.45
SEGMENTS = [("zero", 0.0, 0.0, 0, 0.010), ("top", LARGE, LARGE, 0, 0.014),
            ("bottom", -LARGE, LARGE, 1, 0.014)]
START = 0.1e-6
SETTLE = 0.05e-6
RAMP_CYCLES = 20

# Tester timing for the bench: the production search (Votes decisions a bit)
# with a shorter start and settling, compiled into the run folder. Both decks
# start from the operating point rather than uic, so the bias has settled
# before the first strobe.
TESTER_START = 2
TESTER_SETTLE = 1
TESTER_VOTES = 7
TESTER_CYCLES = TESTER_START + 5 * (TESTER_SETTLE + TESTER_VOTES) + 2

# untrimmed thresholds at codes 15 and 16, at the trim condition, each ramp
# centred on the threshold that the code found predicts
UNTRIMMED_SPAN = 0.008
UNTRIMMED_CYCLES = 16
STEP_GUESS = 1.97e-3


class BenchError(Exception):
    pass


# decks

def trim_header(text, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """The corner's header with its temperature and supply set to the trim condition."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    text, vdds = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or vdds != 1:
        raise BenchError(f"header holds {temps} .temp and {vdds} vdd lines, expected one of each")
    return text


def fixture(root, test="0"):
    """Comparator, bias and bench sources, in one order for every deck so that a
    sample draws the same mismatch in each."""
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return f"""
.include {cells}
.include {root}/benches/sources.inc
vvdda VDDA 0 {{vdd}}
vvbench VBENCH 0 {{vdd}}
xvcm VCM bench_ref value={{vcm}}
xibias VBENCH IBIAS bench_ibias
ven EN 0 {{vdd}}
xbias VDDA 0 IBIAS EN NBIAS bias
xcmp VDDA 0 INP INN DACP DACN FLIP LATCH {test} EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS CMP comparator
xload cmp_r CMP VDDA 0 sg13g2_buf_1
* comparator inputs: 1 pF nodes, as the hold nodes and top plates are
rinp srcinp INP 2k
rinn srcinn INN 2k
rdacp srcdacp DACP 2k
rdacn srcdacn DACN 2k
cinp INP 0 1p
cinn INN 0 1p
cdacp DACP 0 1p
cdacn DACN 0 1p
* latch strobe: the clock's low phase, 16 MHz with 1 ns edges through 100 ohm
vclk clks 0 pulse(0 {{vdd}} 0 1n 1n 30.25n 62.5n)
vlatch latchs 0 pulse({{vdd}} 0 0 1n 1n 30.25n 62.5n)
rlatch latchs LATCH 100
"""


def tester_build(folder, root):
    """Compile the trim tester with the bench's timing into the run folder."""
    target = os.path.join(folder, "trim_tester.vvp")
    command = ["iverilog", "-g2012", "-s", "trim_tester",
               f"-Ptrim_tester.StartWait={TESTER_START}", f"-Ptrim_tester.Settle={TESTER_SETTLE}",
               f"-Ptrim_tester.Votes={TESTER_VOTES}", "-o", target, os.path.join(root, "tb/trim_tester.sv")]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except OSError as error:
        raise BenchError(f"iverilog did not start: {error}") from None
    if result.returncode != 0 or not os.path.isfile(target):
        raise BenchError(f"iverilog failed on the trim tester: {result.stderr.strip()}")
    return target


def trim_deck(header, netlist, root, tester):
    # ngspice lowercases sim_args, so the tester is reached from the run folder
    # by its bare name.
    stop = TESTER_CYCLES * PERIOD
    return f"""offset bench: production trim at {TRIM_TEMP} C and {TRIM_VDD} V
{header}
.include {netlist}
.options reltol=1e-4
{fixture(root, "TEST")}
* inputs shorted to the common mode
vinp srcinp VCM 0
vinn srcinn VCM 0
vdacp srcdacp VCM 0
vdacn srcdacn VCM 0
vflip FLIP 0 0

* production trim tester
ain [clks cmp_r] [clk_d dtest_d] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
atester [clk_d dtest_d] [test_d t4_d t3_d t2_d t1_d t0_d done_d] tester
.model tester d_cosim simulation="ivlng" sim_args=["{os.path.basename(tester)}"] delay=10p
aout [test_d t4_d t3_d t2_d t1_d t0_d done_d] [tests trims4 trims3 trims2 trims1 trims0 done] to_pins
.model to_pins dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
rtrim4 trims4 TRIM4 100
rtrim3 trims3 TRIM3 100
rtrim2 trims2 TRIM2 100
rtrim1 trims1 TRIM1 100
rtrim0 trims0 TRIM0 100
rtest tests TEST 100

.control
set num_threads=1
save done TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
tran 2n {stop:.6e}
let last = length(time) - 1
let done_v = v(done)[last]
let test_v = v(TEST)[last]
let code = 0
let code = 16 * (v(TRIM4)[last] gt 0.6) + 8 * (v(TRIM3)[last] gt 0.6) + 4 * (v(TRIM2)[last] gt 0.6)
let code = code + 2 * (v(TRIM1)[last] gt 0.6) + (v(TRIM0)[last] gt 0.6)
echo "tester_done = $&done_v"
echo "tester_test = $&test_v"
echo "tester_code = $&code"
.endc
.end
"""


def ramp_points(segments=SEGMENTS, cycles=RAMP_CYCLES):
    """PWL points of the four input sources: each segment settles at the low end of
    its ramp, then sweeps the hold differential up by its span."""
    points = {"inp": [], "inn": [], "dacp": [], "dacn": [], "flip": []}
    windows = []
    start = 0.0
    for name, hold, dac, flip, span in segments:
        ramp_start = start + (START if not windows else SETTLE)
        ramp_end = ramp_start + cycles * PERIOD
        low, high = hold - span / 2, hold + span / 2
        for when, value in ((start, low), (ramp_start, low), (ramp_end, high)):
            points["inp"].append((when, value / 2))
            points["inn"].append((when, -value / 2))
        for when in (start, ramp_end):
            points["dacp"].append((when, dac / 2))
            points["dacn"].append((when, -dac / 2))
            points["flip"].append((when, flip))
        windows.append((name, ramp_start, ramp_end, hold, dac, flip, span))
        start = ramp_end + 2e-9
    return points, windows, start


def pwl(pairs, scale=""):
    text = " ".join(f"{when:.6e} {{{scale}{value:.6f}}}" for when, value in pairs)
    return f"pwl({text})"


def trim_sources(codes, windows):
    """TRIM pin sources: each window of the ramps gets its own code."""
    if len(codes) == 1:
        bits = [(codes[0] >> bit) & 1 for bit in range(5)]
        return "\n".join(f"vtrim{bit} TRIM{bit} 0 {{{bits[bit]} * vdd}}" for bit in range(4, -1, -1))
    lines = []
    for bit in range(4, -1, -1):
        pairs = []
        for code, window in zip(codes, windows):
            level = (code >> bit) & 1
            begin = window[1] - SETTLE
            pairs += [(max(begin, 0.0), level), (window[2], level)]
        lines.append(f"vtrim{bit} TRIM{bit} 0 {pwl(pairs, 'vdd * ')}")
    return "\n".join(lines)


def untrimmed_segments(code):
    """Zero-input ramps at codes 15 and 16, centred where the code found puts them."""
    guess = -(code - 15.5) * STEP_GUESS
    return [("code15", guess - STEP_GUESS / 2, 0.0, 0, UNTRIMMED_SPAN),
            ("code16", guess + STEP_GUESS / 2, 0.0, 0, UNTRIMMED_SPAN)]


def measure_deck(header, netlist, root, code, segments=SEGMENTS, codes=None,
                 title="trimmed comparator at the corner", record="offset.txt", cycles=RAMP_CYCLES):
    points, windows, stop = ramp_points(segments, cycles)
    trims = trim_sources(codes or [code], windows)
    return f"""offset bench: {title}
{header}
.include {netlist}
.options reltol=1e-4
{fixture(root)}
* ramps about the common mode
vinp srcinp VCM {pwl(points["inp"])}
vinn srcinn VCM {pwl(points["inn"])}
vdacp srcdacp VCM {pwl(points["dacp"])}
vdacn srcdacn VCM {pwl(points["dacn"])}
vflip FLIP 0 {pwl(points["flip"], "vdd * ")}
{trims}

.control
set num_threads=1
save LATCH cmp_r INP INN DACP DACN
tran 1n {stop:.6e}
let hold = v(INP) - v(INN)
let dac = v(DACP) - v(DACN)
set wr_singlescale
set wr_vecnames
wrdata {record} hold dac latch cmp_r
.endc
.end
"""


# measurement

def strobes(time, latch, vdd):
    """Times at which LATCH rises through mid-supply."""
    found = []
    for i in range(1, len(time)):
        if latch[i - 1] < vdd / 2 <= latch[i]:
            share = (vdd / 2 - latch[i - 1]) / (latch[i] - latch[i - 1])
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def interpolate(time, values, when):
    for i in range(1, len(time)):
        if time[i] >= when:
            share = (when - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise BenchError(f"time {when:.4g} s lies beyond the record")


def trip(time, hold, cmp, latch, vdd, start, end, name=""):
    """Hold differential at which the decisions turn from 0 to 1 in a window.

    Each decision is read just before the next strobe, where the set-reset latch
    still holds it. The ramp must show exactly one change, from 0 to 1.
    """
    instants = [t for t in strobes(time, latch, vdd) if start <= t and t + PERIOD <= end]
    if len(instants) < 8:
        raise BenchError(f"{len(instants)} strobes in the window {start:.3g} to {end:.3g} s")
    decisions = []
    for t in instants:
        level = interpolate(time, cmp, t + PERIOD - 2e-9)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchError(f"CMP at {level:.3f} V before the strobe after {t:.4g} s")
        decisions.append(1 if level > vdd / 2 else 0)
    changes = [i for i in range(1, len(decisions)) if decisions[i] != decisions[i - 1]]
    if decisions[0] != 0 or decisions[-1] != 1 or len(changes) != 1:
        raise BenchError(f"{name} ramp: decisions {''.join(map(str, decisions))} do not turn once from 0 to 1")
    i = changes[0]
    return 0.5 * (interpolate(time, hold, instants[i - 1]) + interpolate(time, hold, instants[i]))


def read_columns(path, names):
    if not os.path.isfile(path):
        raise BenchError(f"no waveform file {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in rows[0]]
    columns = {}
    for name in names:
        if name not in header:
            raise BenchError(f"{path}: no column {name}")
        index = header.index(name)
        try:
            columns[name] = [float(row[index]) for row in rows[1:]]
        except (ValueError, IndexError):
            raise BenchError(f"{path}: column {name} has a field that is not a number") from None
    return columns


def offsets(path, vdd, segments=SEGMENTS, cycles=RAMP_CYCLES):
    """Trip offsets of the segments, and d where both large residues are there, in volts."""
    table = read_columns(path, ["time", "hold", "latch", "cmp_r"])
    _, windows, _ = ramp_points(segments, cycles)
    found = {}
    for name, start, end, hold, dac, flip, _ in windows:
        level = trip(table["time"], table["hold"], table["cmp_r"], table["latch"], vdd, start, end, name)
        # FLIP crosses the DAC inputs, so the threshold then sits at minus the physical DAC
        found[name] = level - (-dac if flip else dac)
    if "top" in found and "bottom" in found:
        found["d"] = 0.5 * (found["top"] - found["bottom"])
    return found


def untrimmed(path, vdd, code):
    """Untrimmed offset: the mean of the thresholds at codes 15 and 16."""
    found = offsets(path, vdd, untrimmed_segments(code), UNTRIMMED_CYCLES)
    return 0.5 * (found["code15"] + found["code16"])


# runs

def run_ngspice(deck, folder, name):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1500)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def printed(log, name):
    values = re.findall(rf"(?m)^{name} = (\S+)", log)
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} values of {name}")
    return float(values[0])


def condition(text):
    """--untrimmed-at TEMP,VDD: the one run of a sample that measures the untrimmed offset."""
    try:
        temp, vdd = (float(value) for value in text.split(","))
    except ValueError:
        raise BenchError(f"--untrimmed-at takes TEMP,VDD, not {text!r}") from None
    return temp, vdd


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 2 or argv[0] != "--untrimmed-at":
            raise BenchError("usage: offset.py --untrimmed-at TEMP,VDD")
        untrimmed_at = condition(argv[1])
    except BenchError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"offset: {missing} is not set", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        with open(header_path) as handle:
            header = handle.read()
        tester = tester_build(folder, root)
        trim_condition = trim_header(header)
        log = run_ngspice(trim_deck(trim_condition, netlist, root, tester), folder, "trim")
        if printed(log, "tester_done") < TRIM_VDD / 2:
            raise BenchError("the trim tester did not finish")
        if printed(log, "tester_test") < TRIM_VDD / 2:
            raise BenchError("TEST was not high at the end of the trim")
        code = int(round(printed(log, "tester_code")))

        # The untrimmed thresholds lie at the trim condition, so the other runs
        # of a sample would repeat the same simulation.
        start = None
        if (temp, vdd) == untrimmed_at:
            run_ngspice(measure_deck(trim_condition, netlist, root, code, untrimmed_segments(code), [15, 16],
                                     "untrimmed thresholds at the trim condition", "untrimmed.txt",
                                     UNTRIMMED_CYCLES),
                        folder, "untrimmed")
            start = untrimmed(os.path.join(folder, "untrimmed.txt"), TRIM_VDD, code)

        run_ngspice(measure_deck(header, netlist, root, code), folder, "measure")
        found = offsets(os.path.join(folder, "offset.txt"), vdd)
    except BenchError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"trimmed_mv = {abs(found['zero']) * 1e3:.4f}")
    print(f"trimmed_signed_mv = {found['zero'] * 1e3:.4f}")
    if start is not None:
        print(f"untrimmed_mv = {start * 1e3:.4f}")
    print(f"top_mv = {found['top'] * 1e3:.4f}")
    print(f"bottom_mv = {found['bottom'] * 1e3:.4f}")
    print(f"d_signed_mv = {found['d'] * 1e3:.4f}")
    print(f"d_mv = {abs(found['d']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
