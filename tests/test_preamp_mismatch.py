"""Tests of the table of benches/preamp_mismatch.py."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import preamp_mismatch  # noqa: E402
from runs import BenchError  # noqa: E402


def write_run(folder, sample, text):
    run = folder / f"ss_cold_sample_{sample}"
    run.mkdir()
    (run / "command.log").write_text(text)


def figures(code, tau, residue, gain):
    return f"trim_code = {code}\ntau_ns = {tau}\nresidue_mv = {residue}\ngain = {gain}\n"


def test_known_table_and_worst(tmp_path):
    write_run(tmp_path, 1, figures(14, 4.10, 0.120, 8.5))
    write_run(tmp_path, 2, figures(17, 5.62, 0.050, 11.9))
    write_run(tmp_path, 3, figures(12, 4.80, 0.910, 9.7))
    runs = preamp_mismatch.read_runs(str(tmp_path))
    assert runs[2] == {"trim_code": 17, "tau_ns": 5.62, "residue_mv": 0.05, "gain": 11.9}
    text = preamp_mismatch.table(runs, 3)
    assert "| 2 | 17 | 5.62 | 0.050 | 11.90 |" in text
    assert "Worst time constant 5.62 ns (sample 2), worst residue 0.910 mV (sample 3)." in text


@pytest.mark.parametrize("order", [[1, 2], [2, 1]])
def test_worst_does_not_depend_on_order(order):
    values = {1: {"tau_ns": 4.0, "residue_mv": 0.9}, 2: {"tau_ns": 6.0, "residue_mv": 0.1}}
    runs = {sample: values[sample] for sample in order}
    assert preamp_mismatch.worst(runs, "tau_ns") == (2, 6.0)
    assert preamp_mismatch.worst(runs, "residue_mv") == (1, 0.9)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(BenchError):
        preamp_mismatch.read_runs(str(tmp_path / "absent"))


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, 1, "trim_code = 14\ntau_ns = 4.1\ngain = 8.5\n")
    with pytest.raises(BenchError, match="residue_mv"):
        preamp_mismatch.read_runs(str(tmp_path))


@pytest.mark.parametrize("value", ["4.1ns", "nan"])
def test_garbled_figure_fails(tmp_path, value):
    write_run(tmp_path, 1, figures(14, value, 0.1, 8.5))
    with pytest.raises(BenchError, match="tau_ns"):
        preamp_mismatch.read_runs(str(tmp_path))


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, 1, figures(14, 4.1, 0.1, 8.5))
    write_run(tmp_path, 3, figures(14, 4.1, 0.1, 8.5))
    with pytest.raises(BenchError, match="samples 1 to 3"):
        preamp_mismatch.table(preamp_mismatch.read_runs(str(tmp_path)), 3)


def test_failed_run_without_log_fails(tmp_path):
    (tmp_path / "ss_cold_sample_1").mkdir()
    with pytest.raises(BenchError, match="command.log"):
        preamp_mismatch.read_runs(str(tmp_path))


def test_deck_sets_the_trim_pins_and_the_preamp_sources():
    text = preamp_mismatch.preamp_deck("* header\n", "netlist.spice", "/root", 21)
    assert "vtrim4 TRIM4 0 {1 * vdd}" in text and "vtrim3 TRIM3 0 {0 * vdd}" in text
    assert "vtrim2 TRIM2 0 {1 * vdd}" in text and "vtrim0 TRIM0 0 {1 * vdd}" in text
    assert "rinp srcinp INP 500" in text and "vclk" not in text
    assert "xcmp VDDA 0 INP INN DACP DACN FLIP LATCH 0 EN" in text


def test_deck_keeps_the_offset_bench_device_order():
    # a sample draws the same mismatch only if the kit devices come in the same order
    def devices(text):
        return [line.split()[0] for line in text.splitlines() if line.startswith(("xibias", "xbias", "xcmp", "xload"))]
    preamp = preamp_mismatch.preamp_deck("* header\n", "netlist.spice", "/root", 16)
    trim = preamp_mismatch.offset.trim_deck("* header\n", "netlist.spice", "/root", "/run/tester.vvp")
    assert devices(preamp) == devices(trim) == ["xibias", "xbias", "xcmp", "xload"]


def test_usage_errors():
    assert preamp_mismatch.main(["table", "runs"]) == 2
    assert preamp_mismatch.main(["table", "runs", "out.md", "sixteen"]) == 2
