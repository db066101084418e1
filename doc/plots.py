#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of a sign-off run.

Usage: python3 doc/plots.py [RUN_FOLDER]   (default build/signoff/sar_adc/spec)
Writes doc/transfer.png, doc/twelve_codes.png, doc/trim_steps.png and
doc/offsets.png, and prints the datasheet's offset table.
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
    axes.set_title("Transfer, 32 DC levels, tt (extracted comparator)")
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
    axes.set_title("Twelve conversions of a 5/12 fs sine (extracted comparator)")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "twelve_codes.png"), dpi=90)


def trim_steps(folder, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, process, marker in (("tt", "tt", "o"), ("ss_cold", "ss", "s"), ("ff_hot", "ff", "^")):
        log = os.path.join(folder, "trim", f"{corner}_temp_27_vdd_1.2", "run.log")
        with open(log) as handle:
            text = handle.read()
        offsets = [float(value) for _, value in sorted(
            re.findall(r"(?m)^offset_(\d\d)_mv = (\S+)", text), key=lambda pair: int(pair[0]))]
        if len(offsets) != 32:
            raise SystemExit(f"{log}: {len(offsets)} trim codes, expected 32")
        steps = [high - low for low, high in zip(offsets, offsets[1:])]
        axes.plot(range(1, 32), steps, marker=marker, ms=3, lw=0.8, label=process)
    axes.axhline(2, color="r", lw=0.8, ls="--")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("step from the code below (mV)")
    axes.set_ylim(1.85, 2.05)
    axes.set_title("Trim steps, 27 C, 1.2 V, each process (extracted)")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "trim_steps.png"), dpi=90)


def offset_runs(folder):
    """Figures of every offset run, by sample and condition."""
    runs = {}
    base = os.path.join(folder, "offset")
    for name in sorted(os.listdir(base)):
        found = re.match(r"tt_temp_(\S+)_vdd_(\S+)_sample_(\d+)$", name)
        if not found:
            continue
        with open(os.path.join(base, name, "command.log")) as handle:
            text = handle.read()
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
        needed = ("trim_code", "trimmed_signed_mv", "d_signed_mv")
        if any(key not in values for key in needed):
            raise SystemExit(f"{name}: the offset run printed no {needed}")
        sample = int(found.group(3))
        run = {key: float(values[key]) for key in needed}
        if "untrimmed_mv" in values:
            run["untrimmed_mv"] = float(values["untrimmed_mv"])
        runs.setdefault(sample, []).append(run)
    if len(runs) != 16 or any(len(conditions) != 4 for conditions in runs.values()):
        raise SystemExit(f"{base}: expected 16 samples of 4 conditions")
    # one run of each sample measures the untrimmed offset, at the trim condition
    untrimmed = {}
    for sample, conditions in runs.items():
        found = [run["untrimmed_mv"] for run in conditions if "untrimmed_mv" in run]
        if len(found) != 1:
            raise SystemExit(f"{base}: sample {sample} has {len(found)} untrimmed offsets, expected one")
        untrimmed[sample] = found[0]
    return runs, untrimmed


def offsets(folder, out):
    runs, untrimmed = offset_runs(folder)
    samples = sorted(runs)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for sample in samples:
        axes.plot([sample] * 4, [run["d_signed_mv"] for run in runs[sample]], "o", color="C0", ms=3)
        axes.plot([sample] * 4, [run["trimmed_signed_mv"] for run in runs[sample]], "s", color="C1", ms=3)
        axes.plot([sample], [untrimmed[sample]], "x", color="C2")
    axes.plot([], [], "o", color="C0", label="d")
    axes.plot([], [], "s", color="C1", label="trimmed offset")
    axes.plot([], [], "x", color="C2", label="untrimmed offset")
    axes.axhline(1.6, color="r", lw=0.8, ls="--")
    axes.axhline(-1.6, color="r", lw=0.8, ls="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("mV")
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title("Offsets, 16 samples, 0 to 85 C, 1.08 to 1.32 V (extracted)")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "offsets.png"), dpi=90)

    print("| sample | trim code | untrimmed (mV) | trimmed, 4 conditions (mV) | d, 4 conditions (mV) |")
    print("|---|---|---|---|---|")
    for sample in samples:
        conditions = runs[sample]
        codes = sorted({int(run["trim_code"]) for run in conditions})
        trimmed = [run["trimmed_signed_mv"] for run in conditions]
        d = [run["d_signed_mv"] for run in conditions]
        print(f"| {sample} | {', '.join(map(str, codes))} | {untrimmed[sample]:+.2f} | "
              f"{min(trimmed):+.2f} to {max(trimmed):+.2f} | {min(d):+.2f} to {max(d):+.2f} |")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sar_adc/spec"
    out = os.path.dirname(os.path.abspath(__file__))
    transfer(folder, out)
    twelve_codes(folder, out)
    trim_steps(folder, out)
    offsets(folder, out)


if __name__ == "__main__":
    main()
