"""Tests of the converter measurements in benches/measure.py."""

import math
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
# DVALID is high in cycle 13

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
            valid = VDD if cycle == 13 else 0.0
            shown = code if n > 0 or cycle >= 13 else 0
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
            valid = VDD if awake >= 0 and awake % 16 == 13 else 0.0
            code = codes[awake // 16] if awake >= 13 else 0
            levels = [VDD * ((code >> (7 - i)) & 1) for i in range(8)]
            handle.write(" ".join(f"{value:.9e}" for value in [t, enable, valid] + levels) + "\n")


def run_wake(path):
    return measure.main(["wake", path, "--vdd", str(VDD)])


def test_wake_time_and_first_code(tmp_path, capsys):
    path = str(tmp_path / "wake.txt")
    wake_table(path, [140, 143, 143, 143])
    assert run_wake(path) == 0
    output = capsys.readouterr().out
    # EN rises mid-edge of cycle 3; DVALID rises 23 cycles later
    assert figure(output, "first_valid_us") == pytest.approx(23 * 62.5e-3, abs=1e-3)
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


# settling of the sampling deck

# The two large samples of the synthetic record. The d7 strobe pulls the top
# plates by +PULL after the plain sample (906.5 ns) and by -PULL after the
# flipped one (1344 ns). FLIP reverses the pull and adds the lasting shift at
# 1375.5 ns, and each C6 step adds 150 mV a cycle later.
PULL = 1.5e-3
PLAIN_STROBE = 906.5e-9
PLAIN_C6_STEP = 1000.5e-9
STROBE = 1344e-9
FLIP = 1375.5e-9
C6_STEP = 1438e-9


def plain_dac(t):
    dac = 0.0
    if t >= PLAIN_STROBE:
        dac += PULL * (1 - math.exp(-(t - PLAIN_STROBE) / 1e-9))
    if t >= PLAIN_C6_STEP:
        dac += 0.15 * (1 - math.exp(-(t - PLAIN_C6_STEP) / 3e-9))
    return dac


def exchange_dac(t, shift):
    dac = 0.0
    if t >= STROBE:
        dac -= PULL * (1 - math.exp(-(t - STROBE) / 1e-9))
    if t >= FLIP:
        dac += (2 * PULL + shift) * (1 - math.exp(-(t - FLIP) / 2e-9))
    if t >= C6_STEP:
        dac += 0.15 * (1 - math.exp(-(t - C6_STEP) / 3e-9))
    return dac


def settling_table(path, taus=(2.5e-9, 2.5e-9, 2.5e-9), dac_tau=3e-9, step=0.2e-9, dac_ring=0.0,
                   shift=0.2e-3, end=1480e-9):
    """Plate steps of 10 mV at each level, an MSB-1 DAC step, first-order
    with the given time constants, and the exchange stretch, on an uneven
    time grid."""
    levels = [(50.05e-9, 0.30, 0.31), (200.05e-9, 0.60, 0.61), (350.05e-9, 0.90, 0.89)]
    rows = []
    t = 0.0
    k = 0
    while t < end:
        plate = 0.30
        for (start, before, after), tau in zip(levels, taus):
            if t >= start:
                plate = after + (before - after) * math.exp(-(t - start) / tau)
        dac = 0.0
        if 563.0e-9 <= t < 625e-9:
            elapsed = t - 563.0e-9
            dac = 0.15 * (1 - math.exp(-elapsed / dac_tau)) + dac_ring * math.exp(-elapsed / 5e-9) * math.sin(elapsed / 1e-9)
        elif 870e-9 <= t < 1060e-9:
            dac = plain_dac(t)
        elif t >= 1300e-9:
            dac = exchange_dac(t, shift)
        rows.append((t, plate, dac))
        k += 1
        t += step * (0.6 if k % 3 else 1.8)
    with open(path, "w") as handle:
        handle.write("time plate dac\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def settling(path, capsys):
    assert measure.main(["settling", str(path)]) == 0
    output = capsys.readouterr().out
    return {name: figure(output, name) for name in
            ("tracking_ns", "tracking_low_ns", "tracking_mid_ns", "tracking_high_ns", "settle_ns", "flip_shift_mv")}


def test_first_order_step_gives_its_time_constant(tmp_path, capsys):
    path = tmp_path / "sampling.txt"
    settling_table(path)
    found = settling(path, capsys)
    # 10 mV to 0.234 mV is ln(42.7) = 3.755 time constants, read as 3.75
    for name in ("tracking_low_ns", "tracking_mid_ns", "tracking_high_ns"):
        assert found[name] == pytest.approx(2.5 * math.log(10 / 0.234) / 3.75, rel=2e-3)
    # 0.15 V to 0.47 mV from the value at 602.5 ns
    final = 0.15 * (1 - math.exp(-39.5 / 3))
    assert found["settle_ns"] == pytest.approx(3 * math.log(0.15 / (0.47e-3 + 0.15 - final)), rel=2e-3)


def test_twice_the_time_constant_reads_twice(tmp_path, capsys):
    path = tmp_path / "sampling.txt"
    settling_table(path, taus=(5e-9, 5e-9, 5e-9))
    assert settling(path, capsys)["tracking_ns"] == pytest.approx(5 * math.log(10 / 0.234) / 3.75, rel=2e-3)


def test_crossing_is_interpolated_between_coarse_points(tmp_path, capsys):
    fine, coarse = tmp_path / "fine.txt", tmp_path / "coarse.txt"
    settling_table(fine, step=0.05e-9)
    settling_table(coarse, step=1e-9)
    assert settling(coarse, capsys)["tracking_mid_ns"] == pytest.approx(settling(fine, capsys)["tracking_mid_ns"], rel=0.02)


@pytest.mark.parametrize("taus, worst", [((3e-9, 2e-9, 2.5e-9), "tracking_low_ns"), ((2e-9, 2.5e-9, 3e-9), "tracking_high_ns")])
def test_tracking_is_the_slowest_level_in_either_order(tmp_path, capsys, taus, worst):
    path = tmp_path / "sampling.txt"
    settling_table(path, taus=taus)
    found = settling(path, capsys)
    assert found["tracking_ns"] == found[worst]
    assert found["tracking_ns"] == pytest.approx(3 * math.log(10 / 0.234) / 3.75, rel=2e-3)


def test_ringing_counts_its_last_entry_into_the_band(tmp_path, capsys):
    calm, ringing = tmp_path / "calm.txt", tmp_path / "ringing.txt"
    settling_table(calm)
    settling_table(ringing, dac_ring=0.05)
    assert settling(ringing, capsys)["settle_ns"] > settling(calm, capsys)["settle_ns"] + 5


def test_a_trace_that_never_steps_or_never_settles_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="never leaves"):
        measure.settled_after([0, 1, 2, 3], [0.31] * 4, 0.5, 3.5, 0.31, 0.234e-3)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settled_after([0, 1, 2, 3], [0.30, 0.305, 0.308, 0.309], 0.5, 3.5, 0.31, 0.234e-3)
    path = tmp_path / "sampling.txt"
    settling_table(path, taus=(2.5e-9, 2.5e-9, 40e-9))
    assert measure.main(["settling", str(path)]) == 1


def test_settling_refuses_a_missing_or_garbled_record(tmp_path):
    assert measure.main(["settling", str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "sampling.txt"
    settling_table(path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["settling", str(path)]) == 1
    path.write_text("time plate\n0 0.3\n1e-9 0.3\n2e-9 0.3\n")
    assert measure.main(["settling", str(path)]) == 1


# shift across the exchange

def test_exchange_shift_reads_the_lasting_shift_alone(tmp_path, capsys):
    path = tmp_path / "sampling.txt"
    settling_table(path)
    # 0.2 mV: not 3.2 mV, the flipped sample across its own exchange, which
    # counts the reversed pull twice, nor anything of the C6 steps
    assert settling(path, capsys)["flip_shift_mv"] == pytest.approx(0.2, abs=0.005)


def test_exchange_shift_scales_and_keeps_its_sign(tmp_path, capsys):
    for shift in (0.4e-3, -0.2e-3):
        path = tmp_path / f"shift{shift}.txt"
        settling_table(path, shift=shift)
        assert settling(path, capsys)["flip_shift_mv"] == pytest.approx(abs(shift) * 1e3, abs=0.005)
        table = measure.read_table(str(path), ["time", "plate", "dac"])
        assert measure.exchange_shift(table) == pytest.approx(shift, abs=5e-6)


def test_exchange_shift_takes_the_plain_sample_before_the_flipped_one(tmp_path):
    path = tmp_path / "sampling.txt"
    settling_table(path, shift=0.4e-3)
    table = measure.read_table(str(path), ["time", "plate", "dac"])
    # the window in the other order gives the opposite sign
    reversed_window = (measure.EXCHANGE[1], measure.EXCHANGE[0])
    assert measure.exchange_shift(table, reversed_window) == pytest.approx(-0.4e-3, abs=5e-6)


def test_exchange_shift_needs_the_whole_window(tmp_path):
    path = tmp_path / "sampling.txt"
    # a record that ends before C6 switches cannot give the shift
    settling_table(path, end=1430e-9)
    assert measure.main(["settling", str(path)]) == 1
