"""Tests of the preamplifier load-ratio check in scripts/load_ratio.py."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "load_ratio.py")
CASES = os.path.join(HERE, "cases")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def case(name):
    return os.path.join(CASES, f"loads_{name}.spice")


@pytest.mark.parametrize("name", ["ratio_08", "split"])
def test_ratio_met_passes(name):
    result = run(case(name))
    assert result.returncode == 0, result.stdout
    assert result.stdout.count("W2/W1 = 0.8000") == 2
    assert result.stdout.strip().splitlines()[-1] == "LOADS PASS"


@pytest.mark.parametrize("name, shown", [("ratio_third", "0.3333"), ("swapped", "1.2500")])
def test_wrong_ratio_fails_on_both_sides(name, shown):
    result = run(case(name))
    assert result.returncode == 1
    assert result.stdout.count(f"W2/W1 = {shown}") == 2
    assert result.stdout.strip().splitlines()[-1] == "LOADS FAIL"


@pytest.mark.parametrize("name, missed", [("left_half", "outl"), ("right_half", "outr")])
def test_half_width_on_one_side_fails(name, missed):
    result = run(case(name))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert [line for line in lines if line.endswith("miss")] == [
        f"{missed}: W1 (diode) 5 um, W2 (cross-coupled) 2 um, W2/W1 = 0.4000, needs 0.8: miss"]


def test_mixed_lengths_fail():
    result = run(case("lengths"))
    assert result.returncode == 1
    assert "outr: diode and cross-coupled loads have lengths [0.3, 0.6] um" in result.stdout


@pytest.mark.parametrize("name, message", [("garbled", "unreadable number '4x0u'"),
                                           ("no_cross", "0 cross-coupled diode-load pairs")])
def test_unreadable_or_incomplete_loads_fail(name, message):
    result = run(case(name))
    assert result.returncode == 1
    assert message in result.stdout
    assert result.stdout.strip().splitlines()[-1] == "LOADS FAIL"


def test_missing_cell_fails():
    result = run(case("ratio_08"), "nocell")
    assert result.returncode == 1
    assert "no subcircuit nocell" in result.stdout


def test_missing_file_fails(tmp_path):
    assert run(str(tmp_path / "absent.spice")).returncode == 2
    assert run().returncode == 2


def pending(name):
    return os.path.join(CASES, f"loads_pending_{name}.txt")


def test_listed_miss_passes_and_says_so():
    result = run(case("ratio_third"), "--pending", pending("listed"))
    assert result.returncode == 0, result.stdout
    assert result.stdout.count("W2/W1 = 0.3333, needs 0.8: miss") == 2
    assert result.stdout.strip().splitlines()[-1].startswith("LOADS MISS, listed in")


@pytest.mark.parametrize("name", ["ratio_third", "left_half"])
def test_miss_not_listed_fails(name):
    result = run(case(name), "--pending", pending("other"))
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1] == "LOADS FAIL"


def test_met_ratio_still_listed_fails():
    result = run(case("ratio_08"), "--pending", pending("listed"))
    assert result.returncode == 1
    assert "the ratio is met but" in result.stdout
    assert run(case("ratio_08"), "--pending", pending("other")).returncode == 0


@pytest.mark.parametrize("name", ["garbled", "lengths", "no_cross"])
def test_unreadable_loads_fail_even_when_listed(name):
    result = run(case(name), "--pending", pending("listed"))
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1] == "LOADS FAIL"


def test_missing_pending_file_fails(tmp_path):
    assert run(case("ratio_third"), "--pending", str(tmp_path / "absent")).returncode == 2
