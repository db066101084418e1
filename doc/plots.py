#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of a sign-off run.

Usage: python3 doc/plots.py [RUN_FOLDER]   (default build/signoff/sar_adc/spec)
Writes doc/transfer.png, doc/twelve_codes.png and doc/trim_steps.png.
"""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LSB = 0.0046875


def records(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def transfer(folder, out):
    rows = records(os.path.join(folder, "transfer", "tt", "transfer_codes.csv"))
    vin = [float(row["vin_v"]) for row in rows]
    error = [int(row["error_lsb"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem([v * 1e3 for v in vin], error, basefmt="k-")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code - ideal (LSB)")
    axes.set_ylim(-2.5, 2.5)
    axes.axhline(1, color="r", lw=0.8, ls="--")
    axes.axhline(-1, color="r", lw=0.8, ls="--")
    axes.set_title("Transfer, 32 DC levels, tt (schematic)")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "transfer.png"), dpi=90)


def twelve_codes(folder, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, marker in (("tt", "o"), ("ss_cold", "s"), ("ff_hot", "^")):
        path = os.path.join(folder, "converter", corner, "converter_codes.csv")
        if not os.path.isfile(path):
            continue
        rows = records(path)
        axes.plot(range(1, len(rows) + 1), [int(row["error_lsb"]) for row in rows],
                  marker=marker, ls="", label=corner)
    axes.axhline(2, color="r", lw=0.8, ls="--")
    axes.axhline(-2, color="r", lw=0.8, ls="--")
    axes.set_xlabel("conversion")
    axes.set_ylabel("code - ideal (LSB)")
    axes.set_ylim(-3.5, 3.5)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("Twelve conversions of a 5/12 fs sine (schematic)")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "twelve_codes.png"), dpi=90)


def trim_steps(folder, out):
    log = os.path.join(folder, "trim", "tt", "run.log")
    with open(log) as handle:
        text = handle.read()
    offsets = [float(value) for _, value in sorted(
        re.findall(r"(?m)^offset_(\d\d)_mv = (\S+)", text), key=lambda pair: int(pair[0]))]
    if len(offsets) != 32:
        raise SystemExit(f"{log}: {len(offsets)} trim codes, expected 32")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(range(32), offsets, "o-", ms=3)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("comparator threshold (mV)")
    axes.set_title("Trim DAC, tt, 27 C, 1.2 V (schematic)")
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "trim_steps.png"), dpi=90)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sar_adc/spec"
    out = os.path.dirname(os.path.abspath(__file__))
    transfer(folder, out)
    twelve_codes(folder, out)
    trim_steps(folder, out)


if __name__ == "__main__":
    main()
