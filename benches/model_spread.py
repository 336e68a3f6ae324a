#!/usr/bin/env python3
# ==============================================================================
# model_spread.py   Model code spread against the transistor mismatch run
# ==============================================================================

import argparse
import csv
import re
import statistics
import os
import subprocess
import sys
from dataclasses import replace
from datetime import date
from pathlib import Path

import numpy as np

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
ROW = re.compile(r"^\|\s*(-?[0-9.]+)\s*\|\s*[0-9.]+\s*\|\s*(\d+)\s*\|\s*([0-9 ]+?)\s*\|")


class SpreadError(Exception):
    pass


def transistor_codes(path):
    """Nominal code and the sample codes of each level from the mismatch record."""
    if not path.is_file():
        raise SpreadError(f"{path} is missing; run make mismatch first")
    found = {}
    for line in path.read_text().splitlines():
        if match := ROW.match(line):
            found[float(match[1])] = (int(match[2]), [int(code) for code in match[3].split()])
    missing = [vin for vin in LEVELS if vin not in found]
    if missing:
        raise SpreadError(f"{path} has no row for vin = {missing}")
    made = re.search(r"at commit\s+(\S+)", path.read_text())
    return found, made[1] if made else "an unnamed commit"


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
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--offset-samples", type=int, default=30)
    parser.add_argument("--record", type=Path, default=ROOT / "docs" / "mismatch-codes.md")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    transistors, transistor_commit = transistor_codes(args.record)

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

    lines = [
        "# Namquill model code spread under mismatch",
        "",
        "The error model converted the six DC levels at tt with capacitor mismatch and a comparator offset",
        f"drawn for each of {args.samples} fixed seeds, by `make model-spread` on {date.today().isoformat()} at commit",
        f"{commit()}. Its parameters came from block simulations at tt in that run: the array and its top-plate",
        "parasitics, driver settling, the comparator threshold with the DAC at its pins at each level's last",
        f"decision, and the comparator offset sigma of the offset bench over {args.offset_samples} mismatch samples,",
        f"{sigma_offset * 1e3:.2f} mV. The model has no noise here, because the transistor transient has none. The",
        f"transistor codes are those of the mismatch record made at commit {transistor_commit}, whose samples also",
        "carry device mismatch in the switches and drivers, which the model does not. The two draw different",
        "seeds, so only their spreads compare, and a spread from ten samples is uncertain by about a quarter.",
        "",
        "| vin (V) | Model nominal | Transistor nominal | Model sigma (LSB) | Capacitors alone (LSB) | Transistor sigma (LSB) | Ratio | Model codes |",
        "|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    misses = []
    for vin, nominal, codes, capacitors in rows:
        t_nominal, t_codes = transistors[vin]
        model_sigma = statistics.stdev(codes)
        transistor_sigma = statistics.stdev(t_codes)
        ratio = model_sigma / transistor_sigma if transistor_sigma else float("inf")
        if abs(nominal - t_nominal) > 1:
            misses.append(f"vin = {vin} V: nominal codes {nominal} and {t_nominal} differ by more than 1 LSB")
        if not 0.5 <= ratio <= 2:
            misses.append(f"vin = {vin} V: the model's spread is {ratio:.2f} times the transistors'")
        lines.append(f"| {vin} | {nominal} | {t_nominal} | {model_sigma:.2f} | {statistics.stdev(capacitors):.2f} | "
                     f"{transistor_sigma:.2f} | {ratio:.2f} | {' '.join(map(str, codes))} |")
    lines += ["", "The column of capacitors alone is the model with the same seeds and no offset draw. A level misses",
              "where the nominal codes differ by more than 1 LSB or the spreads by more than a factor of 2."]
    lines += [""] + ([f"- {miss}" for miss in misses] if misses else ["No level misses."])
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpreadError, SimulationError, OSError) as error:
        print(f"model_spread: {error}", file=sys.stderr)
        sys.exit(1)
