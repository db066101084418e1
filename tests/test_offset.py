"""Tests of the offset search in benches/offset.py."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import offset  # noqa: E402

VDD = 1.2
PERIOD = offset.PERIOD


def search_record(threshold_of, windows=offset.WINDOWS, points=64, invert=False, bits=offset.SEARCH_BITS):
    """A comparator record under the threshold search, clock by clock as
    tb/threshold_search.sv runs it: the hold differential steps at each rising
    clock edge, LATCH is high in the second half of each cycle and CMP is set at
    the strobe by the hold differential against the window's threshold."""
    settle, first = offset.SEARCH_SETTLE, offset.SEARCH_START - 1
    length = settle + bits - 1
    middle = 1 << (bits - 1)
    clocks = first + len(windows) * length + 2
    code, decision = middle, 0
    time, hold, latch, cmp = [], [], [], []
    for p in range(clocks):
        k = min(max(p - first, 0) // length, len(windows) - 1)
        j = (p - first) % length if p >= first else None
        if j == 0:
            code = middle
        elif j is not None and j >= settle:
            bit = bits - 1 - (j - settle)
            if decision:
                code &= ~(1 << bit)
            if bit > 0:
                code |= 1 << (bit - 1)
        name, centre = windows[k][0], windows[k][1]
        value = centre + (code - middle) * offset.SEARCH_CODE
        for m in range(points):
            if m == points // 2:
                decision = (value > threshold_of(name, window_level(name, windows))) != invert
            time.append((p + m / points) * PERIOD)
            hold.append(value)
            latch.append(VDD if m >= points // 2 else 0.0)
            cmp.append(VDD if decision else 0.0)
    return time, hold, latch, cmp


def window_level(name, windows=offset.WINDOWS):
    """The DAC reference of a window in the hold differential (minus the
    physical DAC where FLIP crosses it)."""
    for window, _, dac, flip in windows:
        if window == name:
            return -dac if flip else dac
    raise KeyError(name)


def write(path, record):
    time, hold, latch, cmp = record
    with open(path, "w") as handle:
        handle.write("time hold latch cmp_r\n")
        for row in zip(time, hold, latch, cmp):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def thresholds(zero, top, bottom):
    """Thresholds in the hold differential: each window's threshold is its DAC
    reference (+0.45 V at the top, -0.45 V seen through FLIP at the bottom) plus
    that window's offset."""
    def threshold(name, level):
        return level + {"zero": zero, "top": top, "bottom": bottom}[name]
    return threshold


CODE = offset.SEARCH_CODE


def test_known_offsets_and_d(tmp_path):
    path = str(tmp_path / "offset.txt")
    write(path, search_record(thresholds(1.23e-3, 2.41e-3, -0.83e-3)))
    found = offset.offsets(path, VDD)
    assert found["zero"] == pytest.approx(1.23e-3, abs=CODE)
    assert found["top"] == pytest.approx(2.41e-3, abs=CODE)
    assert found["bottom"] == pytest.approx(-0.83e-3, abs=CODE)
    assert found["d"] == pytest.approx(1.62e-3, abs=CODE)


def test_large_residue_offsets_of_several_millivolts(tmp_path):
    # d of 6.5 mV on top of 1 mV of offset puts the bottom threshold 12 mV out
    path = str(tmp_path / "wide.txt")
    write(path, search_record(thresholds(1.0e-3, 1.0e-3, -12.0e-3)))
    found = offset.offsets(path, VDD)
    assert found["bottom"] == pytest.approx(-12.0e-3, abs=CODE)
    assert found["d"] == pytest.approx(6.5e-3, abs=CODE)


def test_sign_of_offset_and_d_follow_the_record(tmp_path):
    path = str(tmp_path / "negative.txt")
    write(path, search_record(thresholds(-2.0e-3, -3.0e-3, 1.0e-3)))
    found = offset.offsets(path, VDD)
    assert found["zero"] == pytest.approx(-2.0e-3, abs=CODE)
    assert found["d"] == pytest.approx(-2.0e-3, abs=CODE)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_beyond_the_search_fails(tmp_path, sign):
    path = str(tmp_path / "far.txt")
    zero = sign * (offset.SEARCH_SPAN / 2 + 1e-3)
    write(path, search_record(thresholds(zero, 0.0, 0.0)))
    with pytest.raises(offset.BenchError, match="outside the search"):
        offset.offsets(path, VDD)


def test_inverted_decisions_fail(tmp_path):
    # a comparator of the wrong sign drives the search to one end
    path = str(tmp_path / "inverted.txt")
    write(path, search_record(thresholds(0.3e-3, 0.0, 0.0), invert=True))
    with pytest.raises(offset.BenchError, match="outside the search"):
        offset.offsets(path, VDD)


def test_decision_out_of_order_fails(tmp_path):
    # the zero window's first decision, at its centre 1 mV below the threshold, reads 1
    time, hold, latch, cmp = search_record(thresholds(1.0e-3, 0.0, 0.0))
    strobe = (offset.SEARCH_START - 1 + offset.SEARCH_SETTLE - 1) * PERIOD + PERIOD / 2
    cmp = [VDD if strobe <= t < strobe + PERIOD - 1e-9 else value for t, value in zip(time, cmp)]
    path = str(tmp_path / "order.txt")
    write(path, (time, hold, latch, cmp))
    with pytest.raises(offset.BenchError, match="lies above"):
        offset.offsets(path, VDD)


def test_decisions_one_code_apart_that_disagree_are_accepted(tmp_path):
    # The zero window's last trial, the largest code below the threshold, is
    # moved up a code onto the lowest trial that read 1 and still reads 0, as
    # simulator noise could make it.
    time, hold, latch, cmp = search_record(thresholds(1.23e-3, 0.0, 0.0))
    end = offset.window_times(3)[0][1]
    strobe = end - PERIOD / 2
    hold = [value + CODE if strobe - PERIOD / 2 <= t < end else value for t, value in zip(time, hold)]
    path = str(tmp_path / "noise.txt")
    write(path, (time, hold, latch, cmp))
    assert offset.offsets(path, VDD)["zero"] == pytest.approx(1.23e-3, abs=CODE)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(offset.BenchError):
        offset.offsets(str(tmp_path / "absent.txt"), VDD)
    path = str(tmp_path / "garbled.txt")
    with open(path, "w") as handle:
        handle.write("time hold latch cmp_r\n0 0 0 0\n1e-9 0 nan? 0\n2e-9 0 0 0\n")
    with pytest.raises(offset.BenchError):
        offset.offsets(path, VDD)


def test_short_record_fails(tmp_path):
    time, hold, latch, cmp = search_record(thresholds(0.5e-3, 0.0, 0.0))
    keep = len(time) * 2 // 3
    path = str(tmp_path / "short.txt")
    write(path, (time[:keep], hold[:keep], latch[:keep], cmp[:keep]))
    with pytest.raises(offset.BenchError):
        offset.offsets(path, VDD)


def test_header_is_moved_to_the_trim_condition():
    header = "* tt\n.option seed=3\n.temp 85\n.param vdd=1.32\n.param vcm=0.6\n"
    text = offset.trim_header(header)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".param vcm=0.6" in text and ".option seed=3" in text


def test_header_without_temperature_fails():
    with pytest.raises(offset.BenchError):
        offset.trim_header("* tt\n.param vdd=1.2\n")


def code_thresholds(at15, at16):
    def threshold(name, level):
        return level + {"code15": at15, "code16": at16}[name]
    return threshold


@pytest.mark.parametrize("code, at15, at16", [(20, -9.9e-3, -7.6e-3), (9, 11.0e-3, 13.3e-3)])
def test_untrimmed_is_the_mean_of_codes_15_and_16(tmp_path, code, at15, at16):
    path = str(tmp_path / "untrimmed.txt")
    write(path, search_record(code_thresholds(at15, at16), windows=offset.untrimmed_windows(code),
                              bits=offset.UNTRIMMED_BITS))
    assert offset.untrimmed(path, VDD, code) == pytest.approx(0.5 * (at15 + at16), abs=CODE)


def test_untrimmed_windows_follow_the_code_found():
    # code 20 means the threshold at 15.5 was about 4.5 steps high
    low, high = offset.untrimmed_windows(20)
    assert low[0] == "code15" and high[0] == "code16"
    assert low[1] == pytest.approx(-5.0 * offset.STEP_GUESS)
    assert high[1] == pytest.approx(-4.0 * offset.STEP_GUESS)
    assert offset.untrimmed_windows(11)[0][1] > 0


def test_untrimmed_far_from_the_code_fails(tmp_path):
    path = str(tmp_path / "far.txt")
    write(path, search_record(code_thresholds(20e-3, 22e-3), windows=offset.untrimmed_windows(16),
                              bits=offset.UNTRIMMED_BITS))
    with pytest.raises(offset.BenchError):
        offset.untrimmed(path, VDD, 16)


def test_windows_follow_the_search_timing():
    times = offset.window_times(3)
    assert times[0][0] == pytest.approx((offset.SEARCH_START - 1) * PERIOD)
    for (start, end), (after, _) in zip(times, times[1:]):
        assert end - start == pytest.approx((offset.SEARCH_SETTLE + offset.SEARCH_BITS - 1) * PERIOD)
        assert after == pytest.approx(end)


def test_trim_sources_switch_code_between_windows():
    times = offset.window_times(2)
    text = offset.trim_sources([15, 16], times)
    levels = {}
    for line in text.splitlines():
        name = line.split()[0]
        values = [float(v) for v in re.findall(r"\{vdd \* (\S+?)\}", line)]
        times_of = [float(v) for v in re.findall(r"([0-9.e+-]+) \{vdd", line)]
        levels[name] = values
        assert times_of[1:] == pytest.approx([times[1][0], times[1][0] + 1e-9])
    assert levels["vtrim4"] == [0, 0, 1]
    assert levels["vtrim0"] == [1, 1, 0]
    assert offset.trim_sources([21, 21], times).splitlines()[0] == "vtrim4 TRIM4 0 {1 * vdd}"


def test_search_code_sets_the_hold_differential():
    # code 0 is the window's centre minus half the span, code 511 one code short of plus half
    text = offset.measure_deck("* header\n", "netlist.spice", "/root", 16, "/run/threshold_search.vvp")
    line = next(line for line in text.splitlines() if line.startswith("bsearch"))
    weights = [int(value) for value in re.findall(r"v\(s\d\) \* (\d+)", line)]
    assert weights == [1 << bit for bit in range(offset.SEARCH_BITS - 1, -1, -1)]
    scale, shift = (float(value) for value in re.findall(r"\* (\S+) - (\S+)$", line)[0])
    assert scale * (1 << offset.SEARCH_BITS) == pytest.approx(offset.SEARCH_SPAN)
    assert shift == pytest.approx(offset.SEARCH_SPAN / 2)


def test_trim_deck_drives_test_from_the_tester():
    text = offset.trim_deck("* header\n", "netlist.spice", "/root", "/run/tester.vvp")
    assert "xcmp VDDA 0 INP INN DACP DACN FLIP LATCH TEST EN" in text
    assert "[tests trims4" in text and "rtest tests TEST 100" in text
    measure = offset.measure_deck("* header\n", "netlist.spice", "/root", 16, "/run/threshold_search.vvp")
    assert "xcmp VDDA 0 INP INN DACP DACN FLIP LATCH 0 EN" in measure
    assert 'sim_args=["threshold_search.vvp"]' in measure


@pytest.mark.parametrize("text, expected", [("0,1.08", (0.0, 1.08)), ("85,1.32", (85.0, 1.32))])
def test_untrimmed_condition(text, expected):
    assert offset.condition(text) == expected


@pytest.mark.parametrize("text", ["0", "0;1.08", "zero,1.08", ""])
def test_garbled_untrimmed_condition_fails(text):
    with pytest.raises(offset.BenchError):
        offset.condition(text)


def test_bench_without_untrimmed_condition_stops(capsys):
    assert offset.main([]) == 2
    assert "--untrimmed-at" in capsys.readouterr().err


def test_untrimmed_deck_searches_seven_bits_at_the_same_resolution():
    text = offset.measure_deck("* header\n", "netlist.spice", "/root", 16, "/run/threshold_search_7.vvp",
                               offset.untrimmed_windows(16), [15, 16], search_bits=offset.UNTRIMMED_BITS)
    line = next(line for line in text.splitlines() if line.startswith("bsearch"))
    weights = [int(value) for value in re.findall(r"v\(s\d\) \* (\d+)", line)]
    assert weights == [1 << bit for bit in range(offset.UNTRIMMED_BITS - 1, -1, -1)]
    scale, shift = (float(value) for value in re.findall(r"\* (\S+) - (\S+)$", line)[0])
    assert scale == pytest.approx(62.5e-6)
    assert shift == pytest.approx(4e-3)
    assert 'sim_args=["threshold_search_7.vvp"]' in text


def stop_time(text):
    return float(re.findall(r"(?m)^tran \S+ (\S+)$", text)[0])


def test_decks_stop_just_after_their_last_decision():
    # the tester writes the code on its last edge, and the last trial is read
    # 2 ns before the strobe that would follow it
    trim = offset.trim_deck("* header\n", "netlist.spice", "/root", "/run/tester.vvp")
    assert stop_time(trim) == pytest.approx((offset.TESTER_EDGES - 1) * PERIOD + 4e-9)
    measure = offset.measure_deck("* header\n", "netlist.spice", "/root", 16, "/run/threshold_search.vvp")
    end = offset.window_times(3)[-1][1]
    assert stop_time(measure) == pytest.approx(end + PERIOD / 2)
    last_strobe = end - PERIOD + 31.75e-9
    assert last_strobe + PERIOD - 2e-9 < stop_time(measure)


def test_decks_set_the_time_step_tolerance():
    for text in (offset.trim_deck("* header\n", "netlist.spice", "/root", "/run/tester.vvp"),
                 offset.measure_deck("* header\n", "netlist.spice", "/root", 16, "/run/threshold_search.vvp")):
        assert f"set xtrtol={offset.TRTOL}\n" in text
