#!/usr/bin/env python3
# ==============================================================================
# model_spread.py   Model code spread against the transistor mismatch run
# ==============================================================================

import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import replace
from datetime import date
from pathlib import Path

import numpy as np
from scipy.stats import chi2

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import blocks  # noqa: E402
from model.netlist import dac_groups  # noqa: E402
from model.sar import Converter, Parameters, ideal_code  # noqa: E402
from model.spice import SimulationError  # noqa: E402
from mismatch import LEVELS  # noqa: E402  (the levels of the record it is compared with)
from records import commit  # noqa: E402

CONFIG = "signoff/namquill.toml"
CORNER = {"vref": 1.5, "vcm": 1.0, "temp_c": 27.0}
SIM = ROOT / "build" / "signoff"
CONFIDENCE = 0.90


class SpreadError(Exception):
    pass


def transistor_codes(path, samples):
    """Nominal code and the codes of seeds 1 to `samples` at each level of the mismatch record."""
    if not path.is_file():
        raise SpreadError(f"{path} is missing; run make mismatch first")
    text = path.read_text()
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) < 4:
            continue
        try:
            vin = float(cells[0])
        except ValueError:
            continue
        codes = cells[3].split()
        if "-" in codes:
            raise SpreadError(f"{path} lists failed seeds at vin = {vin} V, so its seeds differ from the model's")
        try:
            found[vin] = (int(cells[2]), [int(code) for code in codes])
        except ValueError:
            raise SpreadError(f"{path} has an unreadable row for vin = {vin} V: {line}") from None
    missing = [vin for vin in LEVELS if vin not in found]
    if missing:
        raise SpreadError(f"{path} has no row for vin = {missing}")
    counts = {len(found[vin][1]) for vin in LEVELS}
    if counts != {samples}:
        raise SpreadError(f"{path} holds {sorted(counts)} seeds a level, the model runs seeds 1 to {samples}")
    made = re.search(r"at commit\s+(\S+)", text)
    return found, made[1] if made else "an unnamed commit"


def sigma_interval(values, confidence=CONFIDENCE):
    """Sample standard deviation and its two-sided chi-square confidence interval."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise SpreadError(f"a sigma needs at least two finite values, got {values.size}")
    freedom = values.size - 1
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi2.ppf(tail, freedom))
    return sigma, low, high


def overlap(first, second):
    """Whether two (sigma, low, high) intervals share any value."""
    return first[1] <= second[2] and second[1] <= first[2]


def signoff_sim(*arguments):
    done = subprocess.run(["signoff", "sim", CONFIG, *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SpreadError(f"signoff sim {' '.join(arguments)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def offset_sigma(samples):
    """Comparator offset sigma at tt from the offset bench's own mismatch samples."""
    signoff_sim("comp_offset", "--corner", "tt", "--samples", str(samples))
    values = SIM / "namquill.sim.comp_offset" / "spec" / "values.csv"
    with values.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "comp_offset_sigma" and row["where"].startswith("tt"):
                return float(row["value"]) * 1e-3
    raise SpreadError(f"{values} holds no comp_offset_sigma at tt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--offset-samples", type=int, default=30)
    parser.add_argument("--record", type=Path, default=ROOT / "docs" / "mismatch-codes.md")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    if args.samples < 2:
        raise SpreadError("a sigma needs at least two seeds")
    transistors, transistor_commit = transistor_codes(args.record, args.samples)

    # block simulations at tt, in the folder of one model_sndr run
    signoff_sim("model_sndr", "--corner", "tt")
    folder = SIM / "namquill.sim.model_sndr" / "spec" / "model_sndr" / "tt"
    # that run's start-up file, so these runs see ngspice as the sign-off does
    os.environ["SPICE_USERINIT_DIR"] = str(SIM / "namquill.sim.model_sndr" / "spice")
    header, netlist = folder / "header.spice", folder / "cells.spice"
    farads, parasitic = blocks.capacitance(folder / "spread", header, netlist)
    residue = blocks.settling(folder / "spread", header, netlist)
    sigma_group = blocks.group_sigma(dac_groups(netlist))
    sigma_offset = offset_sigma(args.offset_samples)

    rows = []
    for vin in LEVELS:
        offset = blocks.dac_offset(folder / "spread", header, netlist, ideal_code(vin, CORNER["vref"]), farads)
        nominal = Parameters(group_farads=farads, group_sigma=sigma_group, parasitic_farads=parasitic,
                             offset_volts=offset, noise_volts=0.0, settle_residue=residue, **CORNER)
        codes, capacitors = [], []
        for seed in range(1, args.samples + 1):
            capacitors.append(int(Converter(nominal, mismatch=np.random.default_rng(seed)).convert([vin])[0]))
            generator = np.random.default_rng(seed)
            drawn = replace(nominal, offset_volts=offset + sigma_offset * generator.standard_normal())
            codes.append(int(Converter(drawn, mismatch=generator).convert([vin])[0]))
        rows.append((vin, int(Converter(nominal).convert([vin])[0]), codes, capacitors))

    percent = f"{100 * CONFIDENCE:g} %"
    lines = [
        "# Namquill model code spread under mismatch",
        "",
        "The error model converted the six DC levels at tt with capacitor mismatch and a comparator offset",
        f"drawn for each of the seeds 1 to {args.samples}, by `make model-spread` on {date.today().isoformat()} at commit",
        f"{commit()}. Its parameters came from block simulations at tt in that run: the array and its top-plate",
        "parasitics, driver settling, the comparator threshold with the DAC at its pins at each level's last",
        f"decision, and the comparator offset sigma of the offset bench over {args.offset_samples} mismatch samples,",
        f"{sigma_offset * 1e3:.2f} mV. The model has no noise here, because the transistor transient has none.",
        f"The transistor codes are those of the mismatch record made at commit {transistor_commit}, on the same",
        "seeds. A seed sets ngspice's mismatch draw there and numpy's generator here, so the two draws are",
        "unrelated and only the spreads compare. The transistor samples also carry device mismatch in the",
        "switches and drivers, which the model does not.",
        "",
        f"Each sigma is a sample standard deviation in LSB with its {percent} confidence interval from the",
        "chi-square distribution, as given in the table below.",
        "",
        f"| vin (V) | Model nominal | Transistor nominal | Model sigma, {percent} interval | "
        f"Transistor sigma, {percent} interval | Intervals overlap | Capacitors alone (LSB) | Model codes |",
        "|---:|---:|---:|---|---|---|---:|---|",
    ]
    misses = []
    for vin, nominal, codes, capacitors in rows:
        t_nominal, t_codes = transistors[vin]
        model = sigma_interval(codes)
        transistor = sigma_interval(t_codes)
        together = overlap(model, transistor)
        if abs(nominal - t_nominal) > 1:
            misses.append(f"vin = {vin} V: the nominal codes {nominal} and {t_nominal} differ by more than 1 LSB.")
        if not together:
            side = "above" if model[1] > transistor[2] else "below"
            misses.append(f"vin = {vin} V: the model's interval {model[1]:.2f} to {model[2]:.2f} LSB lies wholly "
                          f"{side} the transistors' {transistor[1]:.2f} to {transistor[2]:.2f} LSB.")
        lines.append(f"| {vin} | {nominal} | {t_nominal} | {model[0]:.2f} ({model[1]:.2f} to {model[2]:.2f}) | "
                     f"{transistor[0]:.2f} ({transistor[1]:.2f} to {transistor[2]:.2f}) | {'yes' if together else 'no'} | "
                     f"{statistics.stdev(capacitors):.2f} | {' '.join(map(str, codes))} |")
    lines += ["", "The column of capacitors alone is the model with the same seeds and no offset draw. A level misses",
              "where the nominal codes differ by more than 1 LSB or the two intervals do not overlap."]
    lines += [""] + ([f"- {miss}" for miss in misses] if misses else ["No level misses: every pair of intervals overlaps."])
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpreadError, SimulationError, OSError) as error:
        print(f"model_spread: {error}", file=sys.stderr)
        sys.exit(1)
