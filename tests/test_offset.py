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


def strobed_record(threshold_of, points=64, segments=offset.SEGMENTS, cycles=offset.RAMP_CYCLES):
    """A comparator record over the ramp windows: LATCH high in the second half
    of each cycle, CMP set at the strobe by the hold differential against a
    threshold that may depend on the segment."""
    _, windows, stop = offset.ramp_points(segments, cycles)
    time, hold, latch, cmp = [], [], [], []
    decision = 0.0
    cycles = int(stop / PERIOD) + 1
    for k in range(cycles * points):
        t = k * PERIOD / points
        name, value = None, 0.0
        for window in windows:
            seg, start, end, level, _, _, span = window
            if t >= start - offset.SETTLE and t <= end + 2e-9:
                name = seg
                share = min(max((t - start) / (end - start), 0.0), 1.0)
                value = level - span / 2 + span * share
        phase = (k % points) / points
        strobe = VDD if phase >= 0.5 else 0.0
        if k % points == points // 2 and name is not None:
            decision = VDD if value > threshold_of(name, window_level(name, segments)) else 0.0
        time.append(t)
        hold.append(value)
        latch.append(strobe)
        cmp.append(decision)
    return time, hold, latch, cmp


def window_level(name, segments=offset.SEGMENTS):
    """The DAC reference of a segment in the hold differential (minus the
    physical DAC where FLIP crosses it)."""
    for seg, _, dac, flip, _ in segments:
        if seg == name:
            return -dac if flip else dac
    raise KeyError(name)


def write(path, record):
    time, hold, latch, cmp = record
    with open(path, "w") as handle:
        handle.write("time hold dac latch cmp_r\n")
        for row in zip(time, hold, [0.0] * len(time), latch, cmp):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def thresholds(zero, top, bottom):
    """Thresholds in the hold differential: each segment's threshold is its DAC
    reference (+0.45 V at the top, -0.45 V seen through FLIP at the bottom) plus
    that segment's offset."""
    def threshold(name, level):
        return level + {"zero": zero, "top": top, "bottom": bottom}[name]
    return threshold


def test_known_offsets_and_d(tmp_path):
    path = str(tmp_path / "offset.txt")
    write(path, strobed_record(thresholds(1.2e-3, 2.4e-3, -0.8e-3)))
    found = offset.offsets(path, VDD)
    fine, coarse = (span / offset.RAMP_CYCLES for span in (offset.SEGMENTS[0][4], offset.SEGMENTS[1][4]))
    assert found["zero"] == pytest.approx(1.2e-3, abs=fine)
    assert found["top"] == pytest.approx(2.4e-3, abs=coarse)
    assert found["bottom"] == pytest.approx(-0.8e-3, abs=coarse)
    assert found["d"] == pytest.approx(1.6e-3, abs=coarse)


def test_large_residue_offsets_past_the_fine_span(tmp_path):
    # d of 3.5 mV on top of 1 mV of offset: -6 mV at the bottom, beyond the zero ramp
    assert offset.SEGMENTS[0][4] / 2 < 6.0e-3 < offset.SEGMENTS[2][4] / 2
    path = str(tmp_path / "wide.txt")
    write(path, strobed_record(thresholds(1.0e-3, 1.0e-3, -6.0e-3)))
    found = offset.offsets(path, VDD)
    assert found["bottom"] == pytest.approx(-6.0e-3, abs=0.7e-3)
    assert found["d"] == pytest.approx(3.5e-3, abs=0.7e-3)


def test_sign_of_offset_and_d_follow_the_record(tmp_path):
    path = str(tmp_path / "negative.txt")
    write(path, strobed_record(thresholds(-2.0e-3, -3.0e-3, 1.0e-3)))
    found = offset.offsets(path, VDD)
    assert found["zero"] < -1.8e-3
    assert found["d"] == pytest.approx(-2.0e-3, abs=8e-4)


def test_offset_beyond_the_ramp_fails(tmp_path):
    path = str(tmp_path / "far.txt")
    write(path, strobed_record(thresholds(12e-3, 0.0, 0.0)))
    with pytest.raises(offset.BenchError):
        offset.offsets(path, VDD)


def test_inverted_decisions_fail(tmp_path):
    # a comparator of the wrong sign turns from 1 to 0 along the ramp
    path = str(tmp_path / "inverted.txt")
    time, hold, latch, cmp = strobed_record(thresholds(0.0, 0.0, 0.0))
    write(path, (time, hold, latch, [VDD - value for value in cmp]))
    with pytest.raises(offset.BenchError):
        offset.offsets(path, VDD)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(offset.BenchError):
        offset.offsets(str(tmp_path / "absent.txt"), VDD)
    path = str(tmp_path / "garbled.txt")
    with open(path, "w") as handle:
        handle.write("time hold dac latch cmp_r\n0 0 0 0 0\n1e-9 0 0 nan? 0\n2e-9 0 0 0 0\n")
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
    segments = offset.untrimmed_segments(code)
    path = str(tmp_path / "untrimmed.txt")
    write(path, strobed_record(code_thresholds(at15, at16), segments=segments, cycles=offset.UNTRIMMED_CYCLES))
    step = offset.UNTRIMMED_SPAN / offset.UNTRIMMED_CYCLES
    assert offset.untrimmed(path, VDD, code) == pytest.approx(0.5 * (at15 + at16), abs=step)


def test_untrimmed_ramps_follow_the_code_found():
    # code 20 means the threshold at 15.5 was about 4.5 steps high
    low, high = offset.untrimmed_segments(20)
    assert low[0] == "code15" and high[0] == "code16"
    assert low[1] == pytest.approx(-5.0 * offset.STEP_GUESS)
    assert high[1] == pytest.approx(-4.0 * offset.STEP_GUESS)
    assert offset.untrimmed_segments(11)[0][1] > 0


def test_untrimmed_far_from_the_code_fails(tmp_path):
    segments = offset.untrimmed_segments(16)
    path = str(tmp_path / "far.txt")
    write(path, strobed_record(code_thresholds(12e-3, 14e-3), segments=segments, cycles=offset.UNTRIMMED_CYCLES))
    with pytest.raises(offset.BenchError):
        offset.untrimmed(path, VDD, 16)


def test_trim_sources_switch_code_between_windows():
    _, windows, _ = offset.ramp_points(offset.untrimmed_segments(16), offset.UNTRIMMED_CYCLES)
    text = offset.trim_sources([15, 16], windows)
    levels = {}
    for line in text.splitlines():
        name = line.split()[0]
        values = [float(v) for v in re.findall(r"\{vdd \* (\S+?)\}", line)]
        levels[name] = values
    assert levels["vtrim4"] == [0, 0, 1, 1]
    assert levels["vtrim0"] == [1, 1, 0, 0]
    assert offset.trim_sources([21], windows).splitlines()[0] == "vtrim4 TRIM4 0 {1 * vdd}"


def test_trim_deck_drives_test_from_the_tester():
    text = offset.trim_deck("* header\n", "netlist.spice", "/root", "/run/tester.vvp")
    assert "xcmp VDDA 0 INP INN DACP DACN FLIP LATCH TEST EN" in text
    assert "[tests trims4" in text and "rtest tests TEST 100" in text
    measure = offset.measure_deck("* header\n", "netlist.spice", "/root", 16)
    assert "xcmp VDDA 0 INP INN DACP DACN FLIP LATCH 0 EN" in measure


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
