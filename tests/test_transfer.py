"""Tests of the transfer bench's split into parallel runs, benches/transfer.py."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import measure  # noqa: E402
import transfer  # noqa: E402
from test_measure import VDD, synthetic_table  # noqa: E402


def test_levels_split_in_order_into_equal_runs():
    levels = transfer.parts()
    assert len(levels) == transfer.PARTS == 4
    assert all(len(chunk) == 8 for chunk in levels)
    assert [level for chunk in levels for level in chunk] == transfer.LEVELS


def test_uneven_split_fails():
    with pytest.raises(transfer.BenchError):
        transfer.parts(transfer.LEVELS[:30], 4)


def test_staircase_steps_each_level_in_the_idle_cycle_before_its_sample():
    text = transfer.staircase([-63.7, 127.5])
    steps = re.findall(r"\{tfirst \+ (\S+)e-6\} (\S+) \{tfirst \+ (\S+)e-6 \+ 1e-9\} (\S+)", text)
    assert [(float(a), float(b)) for a, _, b, _ in steps] == [(0.625, 0.625), (1.625, 1.625)]
    assert [float(value) for *_, value in steps] == pytest.approx([-63.7 * 0.0046875 / 2, 127.5 * 0.0046875 / 2])
    assert steps[1][1] == steps[0][3]


def test_deck_runs_through_its_last_level():
    text = transfer.deck("* header\n", "netlist.spice", "/root", [1.0] * 8, 2)
    assert "levels 17 to 24 of 32" in text
    stop = float(re.search(r"(?m)^\.tran 2n (\S+) uic$", text).group(1))
    assert stop == pytest.approx(transfer.TFIRST + 8.75e-6)
    assert ".include dut.inc" in text and ".include /root/benches/harness.inc" in text


def write_parts(tmp_path, levels, drop=None):
    folders = []
    for k, chunk in enumerate(levels):
        folder = tmp_path / f"part{k + 1}"
        folder.mkdir()
        inputs = [0.0] + [level * transfer.LSB for level in chunk]
        if k == drop:
            inputs = inputs[:-1]
        codes = [measure.ideal_code(vin, 0.9, 0.3) for vin in inputs]
        synthetic_table(str(folder / "transfer.txt"), inputs, codes)
        folders.append(str(folder))
    return folders


def test_records_follow_the_levels_across_runs(tmp_path):
    levels = [[-10.5, 10.5], [63.7, -63.7], [2.5, -2.5]]
    found = transfer.records(write_parts(tmp_path, levels), levels, VDD)
    assert [vin for _, vin, _ in found] == pytest.approx([level * transfer.LSB for chunk in levels for level in chunk])
    assert [code for *_, code in found] == [117, 138, 191, 64, 130, 125]


def test_a_run_short_of_a_conversion_fails(tmp_path):
    levels = [[-10.5, 10.5], [63.7, -63.7]]
    with pytest.raises(transfer.BenchError, match="part2"):
        transfer.records(write_parts(tmp_path, levels, drop=1), levels, VDD)


def test_a_missing_run_fails(tmp_path):
    levels = [[-10.5, 10.5], [63.7, -63.7]]
    folders = write_parts(tmp_path, levels)
    os.remove(os.path.join(folders[0], "transfer.txt"))
    with pytest.raises(measure.MeasureError):
        transfer.records(folders, levels, VDD)
