"""Tests of the layout rule measurements in layout/rules.py."""

import os
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import rules  # noqa: E402


def drawing(path, boxes):
    """Writes a GDS with one cell; boxes are (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for numbers, left, bottom, right, top in boxes:
        cell.shapes(layout.layer(*numbers)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 0.78, y + 0.78), (rules.PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81),
            (rules.CONT, x + 0.31, y + 0.31, x + 0.47, y + 0.47),
            (rules.METALS["Metal1"], x + 0.14, y + 0.14, x + 0.64, y + 0.64)]


M1 = rules.METALS["Metal1"]
M2 = rules.METALS["Metal2"]
M3 = rules.METALS["Metal3"]
M5 = rules.METALS["Metal5"]
TM2 = rules.METALS["TopMetal2"]

# a transistor 15 um from its tie, and every metal rule met with nothing to spare
CLEAN = tie(0, 0) + [
    (rules.ACTIV, 15.0, 0, 16.0, 1.0),
    (M1, 0, 10, 0.4, 12), (M1, 0.62, 10, 0.78, 12),
    (M2, 0, 20, 0.5, 22), (M2, 0.74, 20, 0.94, 22),
    (M3, 0, 30, 11, 41), (M3, 11.6, 30, 11.8, 41),
    (TM2, 0, 50, 6, 110), (TM2, 11, 50, 13, 110),
]


def run(path, capsys):
    code = rules.main(["rules.py", path])
    return code, capsys.readouterr()


def violations(output, rule):
    line = next(line for line in output.out.splitlines() if line.startswith(rule + " "))
    return int(line.split(": ")[1].split(" ")[0])


def test_clean_drawing_passes(tmp_path, capsys):
    code, output = run(drawing(tmp_path / "clean.gds", CLEAN), capsys)
    assert code == 0, output.out
    assert "LU.b" in output.out and "TM2.bR" in output.out
    assert all(": 0 violations" in line for line in output.out.splitlines()[:-1])


def test_short_run_is_not_a_wide_space(tmp_path, capsys):
    boxes = tie(0, 0) + [(M1, 0, 10, 0.4, 10.9), (M1, 0.6, 10, 0.76, 10.9)]
    code, output = run(drawing(tmp_path / "short.gds", boxes), capsys)
    assert code == 0, output.out


def test_far_transistor_breaks_tie_distance(tmp_path, capsys):
    boxes = tie(0, 0) + [(rules.ACTIV, 25.0, 0, 26.0, 1.0)]
    code, output = run(drawing(tmp_path / "far.gds", boxes), capsys)
    assert code == 1
    assert violations(output, "LU.b") == 1
    assert "worst 2" in output.out


def test_every_part_of_long_active_is_measured(tmp_path, capsys):
    # the strip touches the 20 um reach, but its far end does not
    boxes = tie(0, 0) + [(rules.ACTIV, 5.0, 0, 35.0, 1.0)]
    code, output = run(drawing(tmp_path / "long.gds", boxes), capsys)
    assert code == 1
    assert violations(output, "LU.b") == 1


def test_tie_in_nwell_does_not_count(tmp_path, capsys):
    boxes = tie(0, 0) + [(rules.NWELL, -1, -1, 2, 2), (rules.ACTIV, 10.0, 0, 11.0, 1.0)]
    code, output = run(drawing(tmp_path / "welltie.gds", boxes), capsys)
    assert code == 1
    assert violations(output, "LU.b") == 1


@pytest.mark.parametrize("rule, boxes", [
    ("M1.e", [(M1, 0, 10, 0.4, 12), (M1, 0.6, 10, 0.76, 12)]),
    ("M2.e", [(M2, 0, 20, 0.5, 22), (M2, 0.72, 20, 0.92, 22)]),
    ("M5.e", [(M5, 0, 20, 0.5, 22), (M5, 0.72, 20, 0.92, 22)]),
    ("M3.f", [(M3, 0, 30, 11, 41), (M3, 11.5, 30, 11.7, 41)]),
    ("M1.f", [(M1, 0, 30, 11, 41), (M1, 11.5, 30, 11.7, 41)]),
    ("TM2.bR", [(TM2, 0, 50, 6, 110), (TM2, 10, 50, 12, 110)]),
])
def test_each_wide_space_is_caught(tmp_path, capsys, rule, boxes):
    code, output = run(drawing(tmp_path / (rule + ".gds"), tie(0, 0) + boxes), capsys)
    assert code == 1
    assert violations(output, rule) == 1
    others = [line for line in output.out.splitlines()[:-1] if not line.startswith(rule + " ")]
    assert all(": 0 violations" in line for line in others), output.out


def test_missing_file_fails(tmp_path, capsys):
    code, output = run(str(tmp_path / "absent.gds"), capsys)
    assert code == 2
    assert "no such file" in output.err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 this is not a stream file" * 7)
    code, output = run(str(path), capsys)
    assert code == 2
    assert "error" in output.err


def test_missing_layer_fails(tmp_path, capsys):
    code, output = run(drawing(tmp_path / "metal.gds", [(M1, 0, 0, 1, 1)]), capsys)
    assert code == 2
    assert "Activ" in output.err
