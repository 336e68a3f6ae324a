#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py   Datasheet plots from the last sign-off run
# ==============================================================================

# The figures are read from build/signoff/namquill, which the last
# `signoff run signoff/namquill.toml` left, so run this on the tree that made
# that run. Each plot names the commit it was drawn at.

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.spectrum import RecordError, enob, power_spectrum, read_record, sndr_db  # noqa: E402
from records import commit  # noqa: E402

RUN = ROOT / "build" / "signoff" / "namquill"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LEVELS = [-1.425, -0.855, -0.285, 0.285, 0.855, 1.425]
RATE_HZ = 100e3
SIZE = (6.0, 3.6)


class PlotError(Exception):
    pass


def values(run):
    """Row, place and value of every figure in the run's values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing; run signoff run signoff/namquill.toml first")
    found = defaultdict(dict)
    with path.open() as handle:
        for row in csv.DictReader(handle):
            found[row["row"]][row["where"]] = float(row["value"])
    return found


def need(found, row, where):
    try:
        return found[row][where]
    except KeyError:
        raise PlotError(f"the run has no {row} at {where}") from None


def finish(figure, text, out):
    """Run label under the plot, clear of the data, then the file."""
    figure.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=110)


# ------------------------------------------------------------------------------
# Model spectrum at the worst corner
# ------------------------------------------------------------------------------

def spectrum_plot(found, run, label, out):
    sndr = {corner: need(found, "sndr", corner) for corner in CORNERS}
    worst = min(sndr, key=sndr.get)
    codes, cycles = read_record(run / "spec" / "model_sndr" / worst / "record.txt")
    figure = sndr_db(codes, cycles)
    if abs(figure - sndr[worst]) > 0.01:
        raise PlotError(f"the record at {worst} gives {figure:.3f} dB, the run printed {sndr[worst]:.3f} dB")

    samples = codes.size
    power = power_spectrum(codes)
    full_scale = (1024 / 2) ** 2 * samples ** 2 / 2           # a full-scale sine's bin
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    hertz = np.arange(power.size) * RATE_HZ / samples

    axes = plt.figure(figsize=SIZE).add_subplot()
    axes.plot(hertz[1:] / 1e3, level[1:], linewidth=0.6, color="tab:blue")
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, RATE_HZ / 2e3)
    axes.grid(alpha=0.3)
    axes.set_title(f"Model output, {worst}, {samples} samples at 100 kS/s, "
                   f"SNDR {figure:.2f} dB, ENOB {enob(figure):.2f} bits", fontsize=9)
    finish(axes.figure, label, out)


# ------------------------------------------------------------------------------
# Code error at the six levels over corners
# ------------------------------------------------------------------------------

def code_error_plot(found, label, out):
    axes = plt.figure(figsize=SIZE).add_subplot()
    for corner in CORNERS:
        errors = [need(found, "dc_code_error", f"{corner} vin={vin}") for vin in LEVELS]
        axes.plot(LEVELS, errors, marker="o", label=corner)
    axes.axhline(3, color="tab:red", linestyle="--", linewidth=1, label="limit, every corner")
    axes.axhline(2, color="tab:orange", linestyle=":", linewidth=1, label="limit, tt")
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Code error (LSB)")
    axes.set_ylim(0, 3.3)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title("DC code error against the ideal code centre, extracted cells and schematic arrays", fontsize=9)
    finish(axes.figure, label, out)


# ------------------------------------------------------------------------------
# Comparator delay and noise over corners
# ------------------------------------------------------------------------------

def comparator_plot(found, label, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    place = np.arange(len(CORNERS))
    delay = [need(found, "comp_delay", corner) for corner in CORNERS]
    noise = [need(found, "comp_noise", corner) for corner in CORNERS]
    left.bar(place, delay, color="tab:blue")
    left.axhline(5, color="tab:red", linestyle="--", linewidth=1)
    left.set_ylabel("CLK to Q at 1 mV (ns)")
    right.bar(place, noise, color="tab:green")
    right.axhline(800, color="tab:red", linestyle="--", linewidth=1)
    right.axhline(500, color="tab:orange", linestyle=":", linewidth=1)
    right.set_ylabel("Input noise, .noise estimate (uV rms)")
    for axes in (left, right):
        axes.set_xticks(place, CORNERS, fontsize=8)
        axes.grid(alpha=0.3, axis="y")
    figure.suptitle("Extracted comparator core", fontsize=9)
    finish(figure, label, out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "docs" / "plots")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    found = values(RUN)
    label = f"sign-off run, commit {commit()}"
    spectrum_plot(found, RUN, label, args.out / "spectrum.png")
    code_error_plot(found, label, args.out / "code-error.png")
    comparator_plot(found, label, args.out / "comparator.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, RecordError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
