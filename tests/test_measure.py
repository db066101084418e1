"""Tests of the converter measurements in benches/measure.py."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.2
LSB = 0.0046875


# synthetic runs: 16 cycles of 62.5 ns a conversion, SAMPLE falls at cycle 4,
# DVALID is high in cycle 12

def synthetic_table(path, inputs, codes, period=62.5e-9, points=8):
    bits = measure.bit_columns("dout")
    header = ["time", "sample", "dvalid", "vsrc"] + bits
    rows = []
    step = period / points
    for n, (vin, code) in enumerate(zip(inputs, codes)):
        start = n * 16 * period
        for k in range(16 * points):
            t = start + k * step
            cycle = k // points
            sample = VDD if cycle < 4 else 0.0
            valid = VDD if cycle == 12 else 0.0
            shown = code if n > 0 or cycle >= 12 else 0
            levels = [VDD * ((shown >> (7 - i)) & 1) for i in range(8)]
            rows.append([t, sample, valid, vin] + levels)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(path, expect, **extra):
    argv = ["codes", path, "--name", "code_error_lsb", "--expect", str(expect),
            "--vdd", str(VDD), "--vrefp", "0.9", "--vrefm", "0.3"]
    for key, value in extra.items():
        argv += [f"--{key}", str(value)]
    return measure.main(argv)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {output!r}")


# ideal quantiser

def test_worked_examples_of_the_flipdac_table():
    assert measure.ideal_code(-0.1, 0.9, 0.3) == 106
    assert measure.ideal_code(-0.5 * LSB, 0.9, 0.3) == 127
    assert measure.ideal_code(+0.5 * LSB, 0.9, 0.3) == 128


def test_over_range_gives_clean_end_codes():
    assert measure.ideal_code(-0.7, 0.9, 0.3) == 0
    assert measure.ideal_code(+0.7, 0.9, 0.3) == 255
    assert measure.ideal_code(-0.6, 0.9, 0.3) == 0
    assert measure.ideal_code(+0.6 - 0.1 * LSB, 0.9, 0.3) == 255


def test_lsb_follows_the_reference_span():
    assert measure.lsb(0.9, 0.3) == pytest.approx(LSB)
    # half the span halves the LSB, so the same input reads twice as far from mid-scale
    assert measure.ideal_code(10.2 * LSB, 0.75, 0.45) == 128 + 20


def test_swapped_references_fail():
    with pytest.raises(measure.MeasureError):
        measure.ideal_code(0.0, 0.3, 0.9)


# edges

def test_falling_and_rising_edges_are_not_confused():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.2, 1.2, 0.0, 0.0]
    assert measure.crossings(time, values, 0.6, falling=False) == [pytest.approx(0.5)]
    assert measure.crossings(time, values, 0.6, falling=True) == [pytest.approx(2.5)]


def test_mid_level_output_is_an_error():
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.6, VDD)
    assert measure.logic_level(0.05, VDD) == 0
    assert measure.logic_level(1.15, VDD) == 1


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert measure.worst([1, -3, 2]) == -3
    assert measure.worst([-3, 2, 1]) == -3
    assert measure.worst([2, -1]) == 2
    assert measure.worst([-1, 2]) == 2


# whole runs

def test_exact_codes_give_zero_error(tmp_path, capsys):
    inputs = [-0.1, 0.0, 0.25, -0.55]
    codes = [measure.ideal_code(v, 0.9, 0.3) for v in inputs]
    path = str(tmp_path / "exact.txt")
    synthetic_table(path, inputs, codes)
    assert run(path, 4) == 0
    assert figure(capsys.readouterr().out, "code_error_lsb") == 0


def test_a_code_two_off_reads_two_in_either_position(tmp_path, capsys):
    inputs = [-0.1, 0.0, 0.25]
    for position in range(3):
        codes = [measure.ideal_code(v, 0.9, 0.3) for v in inputs]
        codes[position] -= 2
        codes[(position + 1) % 3] += 1
        path = str(tmp_path / f"off{position}.txt")
        synthetic_table(path, inputs, codes)
        assert run(path, 3) == 0
        assert figure(capsys.readouterr().out, "code_error_lsb") == 2


def test_bit_order_is_msb_first(tmp_path, capsys):
    # code 1 written where 128 is expected: an LSB-first reader would see 128
    path = str(tmp_path / "order.txt")
    synthetic_table(path, [0.0], [1])
    assert run(path, 1) == 0
    assert figure(capsys.readouterr().out, "code_error_lsb") == 127


def test_wrong_conversion_count_fails(tmp_path):
    path = str(tmp_path / "count.txt")
    synthetic_table(path, [0.0, 0.1], [128, 149])
    assert run(path, 3) == 1
    assert run(path, 1, skip=1) == 0


def test_uneven_sampling_edges_fail(tmp_path):
    # conversions of 16 cycles at half the clock period read as a doubled clock
    path = str(tmp_path / "fast.txt")
    synthetic_table(path, [0.0, 0.1], [128, 149], period=31.25e-9)
    assert run(path, 2) == 1


def test_missing_file_fails(tmp_path):
    assert run(str(tmp_path / "absent.txt"), 1) == 1


def test_garbled_table_fails():
    assert run(os.path.join(CASES, "garbled_wrdata.txt"), 1) == 1


def test_missing_column_fails():
    assert run(os.path.join(CASES, "no_dvalid_wrdata.txt"), 1) == 1


# wake

def wake_table(path, codes, enable_at=3, period=62.5e-9, points=4):
    bits = measure.bit_columns("dout")
    header = ["time", "en", "dvalid"] + bits
    step = period / points
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        cycles = enable_at + 10 + 16 * len(codes)
        for k in range(cycles * points):
            t = k * step
            cycle = k // points
            enable = VDD if cycle >= enable_at else 0.0
            awake = cycle - enable_at - 10
            valid = VDD if awake >= 0 and awake % 16 == 12 else 0.0
            code = codes[awake // 16] if awake >= 12 else 0
            levels = [VDD * ((code >> (7 - i)) & 1) for i in range(8)]
            handle.write(" ".join(f"{value:.9e}" for value in [t, enable, valid] + levels) + "\n")


def run_wake(path):
    return measure.main(["wake", path, "--vdd", str(VDD)])


def test_wake_time_and_first_code(tmp_path, capsys):
    path = str(tmp_path / "wake.txt")
    wake_table(path, [140, 143, 143, 143])
    assert run_wake(path) == 0
    output = capsys.readouterr().out
    # EN rises mid-edge of cycle 3; DVALID rises 22 cycles later
    assert figure(output, "first_valid_us") == pytest.approx(22 * 62.5e-3, abs=1e-3)
    assert figure(output, "first_error_lsb") == 3


def test_wake_error_has_no_sign(tmp_path, capsys):
    for codes, expected in (([146, 143, 143], 3), ([141, 143, 143], 2)):
        path = str(tmp_path / f"wake{codes[0]}.txt")
        wake_table(path, codes)
        assert run_wake(path) == 0
        assert figure(capsys.readouterr().out, "first_error_lsb") == expected


def test_wake_needs_a_steady_state(tmp_path):
    path = str(tmp_path / "short.txt")
    wake_table(path, [140, 143])
    assert run_wake(path) == 1


def test_wake_without_enable_fails(tmp_path):
    path = str(tmp_path / "never.txt")
    wake_table(path, [140, 143, 143], enable_at=0)
    assert run_wake(path) == 1
