"""Tests of the decision replay and code check in benches/power.py."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import power  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

VDD = 1.2


def pwl_pairs(text):
    values = [float(value) for value in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_decisions_keep_their_edges_and_levels():
    # low, high from 10 ns, low again from 30 ns
    time = [0, 9e-9, 11e-9, 29e-9, 31e-9, 50e-9]
    cmp = [0, 0, VDD, VDD, 0, 0]
    pairs = pwl_pairs(power.decision_source(time, cmp, VDD, 60e-9))
    when, level = [t for t, _ in pairs], [v for _, v in pairs]
    assert crossings(when, level, VDD / 2, falling=False) == [pytest.approx(10e-9, abs=1e-12)]
    assert crossings(when, level, VDD / 2, falling=True) == [pytest.approx(30e-9, abs=1e-12)]
    assert pairs[0] == (0.0, 0.0)
    assert pairs[-1] == (pytest.approx(60e-9), 0.0)


def test_decisions_starting_high():
    time = [0, 19e-9, 21e-9, 40e-9]
    cmp = [VDD, VDD, 0, 0]
    pairs = pwl_pairs(power.decision_source(time, cmp, VDD, 50e-9))
    assert pairs[0] == (0.0, pytest.approx(VDD))
    assert pairs[-1][1] == 0.0


def test_decisions_start_where_the_node_settles():
    time = [0, 1e-9, 2e-9, 20e-9, 22e-9, 40e-9]
    cmp = [0.55, 0.4, 0.05, 0.05, VDD, VDD]
    pairs = pwl_pairs(power.decision_source(time, cmp, VDD, 50e-9))
    when, level = [t for t, _ in pairs], [v for _, v in pairs]
    assert pairs[0] == (0.0, 0.0)
    assert crossings(when, level, VDD / 2, falling=False) == [pytest.approx(20e-9 + 2e-9 * 0.55 / 1.15, abs=1e-12)]
    assert crossings(when, level, VDD / 2, falling=True) == []


def test_decision_that_never_settles_fails():
    with pytest.raises(power.BenchError):
        power.decision_source([0, 1e-9, 2e-9], [0.6, 0.6, 0.6], VDD, 5e-9)


def table_of(codes, period=1e-6, width=62.5e-9):
    """DVALID pulses each carrying a code on the DOUT columns."""
    table = {"time": [], "dvalid": []}
    for name in power.BITS:
        table[name] = []
    t = 0.0
    for code in codes:
        for when, valid in ((t, 0), (t + period / 2, 1), (t + period / 2 + width, 0)):
            table["time"].append(when)
            table["dvalid"].append(valid * VDD)
            for bit, name in enumerate(power.BITS):
                table[name].append(VDD * ((code >> (7 - bit)) & 1))
            # hold the levels flat on both sides of each edge
            table["time"].append(when + 1e-10)
            table["dvalid"].append(valid * VDD)
            for bit, name in enumerate(power.BITS):
                table[name].append(VDD * ((code >> (7 - bit)) & 1))
        t += period
    return table


def test_codes_read_at_dvalid():
    assert power.codes(table_of([162, 5, 200]), VDD, 10e-6) == [162, 5, 200]


def test_codes_stop_at_the_window_end():
    assert power.codes(table_of([162, 161, 160]), VDD, 1.7e-6) == [162, 161]


def test_equal_codes_pass():
    power.compare_codes([161, 161], [161])
    power.compare_codes([161, 161], [161, 161])


@pytest.mark.parametrize("analog, logic", [([162, 162, 162], [162, 161, 162]),
                                           ([162, 161, 162], [162, 162, 162]),
                                           ([161], [161, 161]),
                                           ([161, 161], [])])
def test_different_or_missing_codes_fail(analog, logic):
    with pytest.raises(power.BenchError):
        power.compare_codes(analog, logic)


def test_missing_logic_build_fails(tmp_path):
    with pytest.raises(power.BenchError):
        power.local_macro(str(tmp_path), str(tmp_path))


@pytest.mark.parametrize("text", ["analog_uw = 3.1\nanalog_uw = 3.2\n", "front_uw = 1\n", "analog_uw = x\n"])
def test_missing_or_repeated_figure_fails(text):
    with pytest.raises(power.BenchError):
        power.printed(text, "analog_uw")
