#!/usr/bin/env python3
"""Offset bench: the comparator and bias alone, trimmed by the production trim
tester at 27 C and 1.2 V, then measured at the corner's temperature and supply."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import BenchError, printed, run_ngspice  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.2
PERIOD = 62.5e-9

# Measurement windows: (name, hold differential, physical DAC differential,
# FLIP). The two large-residue windows put each pair 0.45 V apart, as the hold
# nodes and top plates are near a transition at +-0.5 V input after the
# attenuation.
LARGE = 0.45
WINDOWS = [("zero", 0.0, 0.0, 0), ("top", LARGE, LARGE, 0), ("bottom", -LARGE, LARGE, 1)]

# Threshold search about each window's hold differential: 62.5 uV a code over
# +-32 mV. At 1.08 V the large-residue thresholds of the mismatch samples lie
# up to 17 mV from the window's centre, both in the same direction, because
# the StrongARM's own offset is referred to the input through the
# preamplifier's low gain at a large residue. The first
# window starts at the first clock edge, whose strobe only settles the
# set-reset latch that the operating point leaves metastable, and each window
# gives the preamplifier 1.5 clocks after FLIP and the DAC inputs change. A
# window ends with the edge that reads its last trial, because the trials
# already bracket the threshold by one code. The untrimmed windows are centred
# within a millivolt or so of their thresholds, so they search +-4 mV at the
# same resolution.
SEARCH_CODE = 62.5e-6
SEARCH_BITS = 10
SEARCH_SPAN = SEARCH_CODE * (1 << SEARCH_BITS)
UNTRIMMED_BITS = 7
SEARCH_START = 1
SEARCH_SETTLE = 2

# Tester timing for the bench: the production search with a shorter start, no
# settling clock and one vote a bit where production takes seven. The decks
# carry no noise, so every vote of a bit reads the same decision. Samples 1 to
# 8 gave the same codes with three votes and with one, and all 16 samples gave
# the same codes with no settling clock at trtol 3 as with one at trtol 1
# (hand runs of the trim deck, schematic). The output equaliser fires at the edge that sets each trial bit,
# so the strobe half a clock later sees the new code. The first strobe only
# settles the latch. The tester is compiled into the run folder. Every deck
# starts from the operating point rather than uic, so the bias has settled
# before the first strobe.
TESTER_START = 2
TESTER_SETTLE = 0
TESTER_VOTES = 1
TESTER_EDGES = TESTER_START + 5 * (TESTER_SETTLE + TESTER_VOTES)

# XSPICE lowers trtol from 7 to 1 for the whole circuit. We run these decks
# at 3, which takes a quarter less time. At 7 the large-residue thresholds
# moved by up to 139 uV (samples 1 to 4 at 85 C and 1.08 V, schematic), and at
# 3 every threshold of samples 1 to 4 at 85 C and 1.08 V and of samples 1 and
# 2 at 0 C and 1.08 V stayed within 6 uV of trtol 1, with the same codes. Note
# that sample 1 trims within about 20 uV of the tie between codes 13 and 14,
# and trtol 7 moved it to 14.
TRTOL = 3

# A 2 ns step limit in the search decks moved no threshold of sample 4 at
# 85 C and 1.08 V by more than 0.1 uV against 1 ns and took 8% less time.
# At 4 ns a large-residue threshold moved by 61 uV.
MAX_STEP = 2e-9

# untrimmed thresholds at codes 15 and 16, at the trim condition, each window
# centred on the threshold that the code found predicts
STEP_GUESS = 1.97e-3


# decks

def trim_header(text, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """The corner's header with its temperature and supply set to the trim condition."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    text, vdds = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or vdds != 1:
        raise BenchError(f"header holds {temps} .temp and {vdds} vdd lines, expected one of each")
    return text


CLOCK = """* latch strobe: the clock's low phase, 16 MHz with 1 ns edges through 100 ohm
vclk clks 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vlatch latchs 0 pulse({vdd} 0 0 1n 1n 30.25n 62.5n)"""


def fixture(root, test="0", source="2k", strobe=CLOCK):
    """Comparator, bias and bench sources, in one order for every deck so that a
    sample draws the same mismatch in each. The input resistors and the strobe
    are no kit devices and draw nothing, so a deck may choose its own."""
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
rinp srcinp INP {source}
rinn srcinn INN {source}
rdacp srcdacp DACP {source}
rdacn srcdacn DACN {source}
cinp INP 0 1p
cinn INN 0 1p
cdacp DACP 0 1p
cdacn DACN 0 1p
{strobe}
rlatch latchs LATCH 100
"""


def build(folder, root, module, source, parameters, output=None):
    """Compile one Verilog module with the bench's parameters into the run folder."""
    target = os.path.join(folder, f"{output or module}.vvp")
    command = ["iverilog", "-g2012", "-s", module]
    command += [f"-P{module}.{name}={value}" for name, value in parameters.items()]
    command += ["-o", target, os.path.join(root, source)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except OSError as error:
        raise BenchError(f"iverilog did not start: {error}") from None
    if result.returncode != 0 or not os.path.isfile(target):
        raise BenchError(f"iverilog failed on {module}: {result.stderr.strip()}")
    return target


def tester_build(folder, root):
    return build(folder, root, "trim_tester", "tb/trim_tester.sv",
                 {"StartWait": TESTER_START, "Settle": TESTER_SETTLE, "Votes": TESTER_VOTES})


def search_build(folder, root, bits=SEARCH_BITS):
    parameters = {"Bits": bits, "StartWait": SEARCH_START, "Settle": SEARCH_SETTLE, "Final": 0}
    output = "threshold_search" if bits == SEARCH_BITS else f"threshold_search_{bits}"
    return build(folder, root, "threshold_search", "tb/threshold_search.sv", parameters, output)


def trim_deck(header, netlist, root, tester):
    # ngspice lowercases sim_args, so the tester is reached from the run folder
    # by its bare name.
    # stop 4 ns after the edge that writes the code
    stop = (TESTER_EDGES - 1) * PERIOD + 4e-9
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
set xtrtol={TRTOL}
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


def production_trim(header, netlist, root, folder):
    """Runs the production trim tester in the trim deck and returns the code it wrote."""
    tester = tester_build(folder, root)
    log = run_ngspice(trim_deck(header, netlist, root, tester), folder, "trim")
    if printed(log, "tester_done") < TRIM_VDD / 2:
        raise BenchError("the trim tester did not finish")
    if printed(log, "tester_test") < TRIM_VDD / 2:
        raise BenchError("TEST was not high at the end of the trim")
    return int(round(printed(log, "tester_code")))


def window_times(count, bits=SEARCH_BITS):
    """Start and end of each search window, on rising clock edges."""
    first = (SEARCH_START - 1) * PERIOD
    length = (SEARCH_SETTLE + bits - 1) * PERIOD
    return [(first + k * length, first + (k + 1) * length) for k in range(count)]


def pwl(pairs, scale=""):
    text = " ".join(f"{when:.6e} {{{scale}{value:.6f}}}" for when, value in pairs)
    return f"pwl({text})"


def stepped(levels, times, scale=""):
    """A PWL source that holds each window's level, changing in 1 ns at the window's start."""
    pairs = [(0.0, levels[0])]
    for level, (start, _) in zip(levels[1:], times[1:]):
        pairs += [(start, pairs[-1][1]), (start + 1e-9, level)]
    return pwl(pairs, scale)


def trim_sources(codes, times):
    """TRIM pin sources: each window gets its own code."""
    if len(set(codes)) == 1:
        bits = [(codes[0] >> bit) & 1 for bit in range(5)]
        return "\n".join(f"vtrim{bit} TRIM{bit} 0 {{{bits[bit]} * vdd}}" for bit in range(4, -1, -1))
    lines = []
    for bit in range(4, -1, -1):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"vtrim{bit} TRIM{bit} 0 {stepped(levels, times, 'vdd * ')}")
    return "\n".join(lines)


def untrimmed_windows(code):
    """Zero-input windows at codes 15 and 16, centred where the code found puts them."""
    guess = -(code - 15.5) * STEP_GUESS
    return [("code15", guess - STEP_GUESS / 2, 0.0, 0), ("code16", guess + STEP_GUESS / 2, 0.0, 0)]


def measure_deck(header, netlist, root, code, search, windows=WINDOWS, codes=None,
                 title="trimmed comparator at the corner", record="offset.txt", search_bits=SEARCH_BITS):
    times = window_times(len(windows), search_bits)
    # The last decision is read just before the strobe after it would fall.
    stop = times[-1][1] + PERIOD / 2
    centres = [window[1] for window in windows]
    span = SEARCH_CODE * (1 << search_bits)
    bits = [f"s{bit}" for bit in range(search_bits - 1, -1, -1)]
    weights = " + ".join(f"v({bit}) * {1 << int(bit[1:])}" for bit in bits)
    trims = trim_sources(codes or [code] * len(windows), times)
    return f"""offset bench: {title}
{header}
.include {netlist}
.options reltol=1e-4
{fixture(root)}
* hold differential: each window's centre plus the search's code
vcentre centre 0 {stepped(centres, times)}
bsearch searched 0 v=({weights}) / {{vdd}} * {SEARCH_CODE:.6e} - {span / 2:.6e}
binp srcinp VCM v=(v(centre) + v(searched)) / 2
binn srcinn VCM v=-(v(centre) + v(searched)) / 2
vdacp srcdacp VCM {stepped([window[2] / 2 for window in windows], times)}
vdacn srcdacn VCM {stepped([-window[2] / 2 for window in windows], times)}
vflip FLIP 0 {stepped([window[3] for window in windows], times, "vdd * ")}
{trims}

* threshold search
ain [clks cmp_r] [clk_d decision_d] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
asearch [clk_d decision_d] [{" ".join(bit + "_d" for bit in bits)}] searcher
.model searcher d_cosim simulation="ivlng" sim_args=["{os.path.basename(search)}"] delay=10p
aout [{" ".join(bit + "_d" for bit in bits)}] [{" ".join(bits)}] to_pins
.model to_pins dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p

.control
set num_threads=1
set xtrtol={TRTOL}
save LATCH cmp_r INP INN
tran {MAX_STEP:.0e} {stop:.6e}
let hold = v(INP) - v(INN)
set wr_singlescale
set wr_vecnames
wrdata {record} hold latch cmp_r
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


def threshold(time, hold, cmp, latch, vdd, start, end, name="", bits=SEARCH_BITS):
    """Hold differential at which the decisions of a window turn from 0 to 1.

    The window's strobes from its first search decision on count. Each decision
    is read just before the next strobe, where the set-reset latch still holds
    it. Every strobe that read 0 must lie below every strobe that read 1, to
    within one code, and the threshold is the middle between the highest 0 and
    the lowest 1.
    """
    first = start + (SEARCH_SETTLE - 1) * PERIOD
    instants = [t for t in strobes(time, latch, vdd) if first <= t < end]
    if len(instants) < bits:
        raise BenchError(f"{name}: {len(instants)} strobes in the window {start:.4g} to {end:.4g} s")
    below, above = [], []
    for t in instants:
        level = interpolate(time, cmp, t + PERIOD - 2e-9)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchError(f"CMP at {level:.3f} V before the strobe after {t:.4g} s")
        (above if level > vdd / 2 else below).append(interpolate(time, hold, t))
    if not below or not above:
        raise BenchError(f"{name}: every decision read {0 if below else 1}, so the threshold lies outside the search")
    # Decisions within one code of each other may disagree, because reltol
    # leaves tens of microvolts on nodes at 0.45 V.
    low, high = max(below), min(above)
    if low - high > SEARCH_CODE:
        raise BenchError(f"{name}: a decision of 0 at {low * 1e3:.4f} mV lies above one of 1 at {high * 1e3:.4f} mV")
    if high - low > 2 * SEARCH_CODE:
        raise BenchError(f"{name}: the search ended {(high - low) * 1e3:.4f} mV wide")
    return 0.5 * (low + high)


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


def offsets(path, vdd, windows=WINDOWS, bits=SEARCH_BITS):
    """Offsets of the windows, and d where both large residues are there, in volts."""
    table = read_columns(path, ["time", "hold", "latch", "cmp_r"])
    found = {}
    for (name, _, dac, flip), (start, end) in zip(windows, window_times(len(windows), bits)):
        level = threshold(table["time"], table["hold"], table["cmp_r"], table["latch"], vdd, start, end, name, bits)
        # FLIP crosses the DAC inputs, so the threshold then sits at minus the physical DAC
        found[name] = level - (-dac if flip else dac)
    if "top" in found and "bottom" in found:
        found["d"] = 0.5 * (found["top"] - found["bottom"])
    return found


def untrimmed(path, vdd, code):
    """Untrimmed offset: the mean of the thresholds at codes 15 and 16."""
    found = offsets(path, vdd, untrimmed_windows(code), UNTRIMMED_BITS)
    return 0.5 * (found["code15"] + found["code16"])


# runs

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
        search = search_build(folder, root)
        trim_condition = trim_header(header)
        code = production_trim(trim_condition, netlist, root, folder)

        # The untrimmed thresholds lie at the trim condition, so the other runs
        # of a sample would repeat the same simulation.
        start = None
        if (temp, vdd) == untrimmed_at:
            narrow = search_build(folder, root, UNTRIMMED_BITS)
            run_ngspice(measure_deck(trim_condition, netlist, root, code, narrow, untrimmed_windows(code), [15, 16],
                                     "untrimmed thresholds at the trim condition", "untrimmed.txt", UNTRIMMED_BITS),
                        folder, "untrimmed")
            start = untrimmed(os.path.join(folder, "untrimmed.txt"), TRIM_VDD, code)

        run_ngspice(measure_deck(header, netlist, root, code, search), folder, "measure")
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
