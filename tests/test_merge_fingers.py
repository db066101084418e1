"""Tests of scripts/merge_fingers.py, which gathers extracted fingers into the schematic's transistors."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import merge_fingers  # noqa: E402

SCHEMATIC = """* a pair of switches of three fingers in a subcircuit, and two tail copies
.subckt sw A B G VSSA
xmn A G B VSSA sg13_lv_nmos w=3u l=0.13u ng=3
.ends sw
.subckt chain A Y VSSA
xa mid A VSSA VSSA sg13_lv_pmos w=1u l=0.13u
xb Y mid VSSA VSSA sg13_lv_pmos w=1u l=0.13u
.ends chain
.subckt top VSSA INP OUT NB
xs INP OUT NB VSSA sw
xt1 OUT NB VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xt2 OUT NB VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xc NB OUT VSSA chain
.ends top
"""

# The second finger of the switch has drain and source the other way round.
EXTRACTED = """* top, extracted
.subckt top VSSA INP OUT NB
X0 INP NB OUT VSSA sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
X1 OUT NB INP VSSA sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=1u l=0.13u pre_layout=0
X2 OUT NB VSSA VSSA sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X3 INP NB OUT VSSA sg13_lv_nmos ad=7p pd=14u as=11p ps=22u w=1u l=0.13u pre_layout=0
X4 OUT NB VSSA VSSA sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X5 xc_mid NB VSSA VSSA sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u pre_layout=0
X8 OUT xc_mid VSSA VSSA sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u pre_layout=0
X6 VSSA VSSA VSSA VSSA sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=8u l=6u pre_layout=0
X7 VSSA VSSA VSSA VSSA sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=8u l=6u pre_layout=0
Cw0 INP OUT 1.5e-15
.ends top
"""


def lines(text):
    return [line + "\n" for line in text.splitlines()]


def devices(text):
    found = {}
    for line in text:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = dict(f.split("=") for f in fields[6:])
            found[fields[0]]["nets"] = fields[1:5]
    return found


def test_fingers_of_one_transistor_become_one():
    text, before, after = merge_fingers.merge(lines(EXTRACTED), lines(SCHEMATIC), "top")
    assert (before, after) == (9, 6)
    found = devices(text)
    switch = found["X0"]
    assert switch["nets"] == ["INP", "NB", "OUT", "VSSA"]
    assert float(switch["w"]) == pytest.approx(3e-6)
    assert switch["ng"] == "3"
    # X1 is turned round: its source side (5p, 12u) is on INP, the drain side of X0
    assert float(switch["ad"]) == pytest.approx((1 + 5 + 7) * 1e-12)
    assert float(switch["as"]) == pytest.approx((2 + 3 + 11) * 1e-12)
    assert float(switch["pd"]) == pytest.approx((4 + 12 + 14) * 1e-6)
    assert float(switch["ps"]) == pytest.approx((6 + 8 + 22) * 1e-6)


def test_copies_that_the_schematic_writes_apart_stay_apart():
    text, _, _ = merge_fingers.merge(lines(EXTRACTED), lines(SCHEMATIC), "top")
    found = devices(text)
    assert "X2" in found and "X4" in found
    assert "ng" not in found["X2"] and float(found["X2"]["w"]) == pytest.approx(2e-6)


def test_dummies_become_one_and_capacitors_stay():
    text, _, _ = merge_fingers.merge(lines(EXTRACTED), lines(SCHEMATIC), "top")
    found = devices(text)
    assert "X7" not in found and found["X6"]["ng"] == "2"
    assert "Cw0 INP OUT 1.5e-15\n" in text
    assert text[-1].startswith(".ends")


def test_a_missing_finger_fails():
    short = EXTRACTED.replace("X3 INP NB OUT VSSA sg13_lv_nmos ad=7p pd=14u as=11p ps=22u w=1u l=0.13u pre_layout=0\n", "")
    with pytest.raises(merge_fingers.NetlistError, match="3 fingers in the schematic, 2 in the extraction"):
        merge_fingers.merge(lines(short), lines(SCHEMATIC), "top")


def test_a_finger_on_another_net_fails():
    moved = EXTRACTED.replace("X5 xc_mid NB", "X5 xc_end NB")
    with pytest.raises(merge_fingers.NetlistError, match="in no schematic transistor"):
        merge_fingers.merge(lines(moved), lines(SCHEMATIC), "top")


def test_a_garbled_line_fails():
    garbled = EXTRACTED.replace("w=2u l=2u pre_layout=0\nX3", "w=2u l= pre_layout=0\nX3")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines(garbled), lines(SCHEMATIC), "top")


def test_missing_files_fail(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), "top",
                               str(tmp_path / "out.spice")]) == 2
    assert merge_fingers.main([]) == 2
