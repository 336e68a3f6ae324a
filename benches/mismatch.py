#!/usr/bin/env python3
# ==============================================================================
# mismatch.py   Six DC levels at tt over fixed mismatch seeds
# ==============================================================================

import argparse
import re
import statistics
import subprocess
import sys
from datetime import date
from pathlib import Path

from records import commit

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [-1.425, -0.855, -0.285, 0.285, 0.855, 1.425]
RUNS = ROOT / "build" / "signoff" / "namquill.sim.convert" / "spec" / "convert"


def ideal_centre(vin, vref=1.5):
    return 512 * vin / vref + 511.5


def code_of(folder):
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = re.search(r"(?m)^code = (\d+)$", log.read_text())
    return int(found[1]) if found else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    rows, failures = [], 0
    for vin in LEVELS:
        subprocess.run(["signoff", "sim", "signoff/namquill.toml", "convert", "--corner", "tt",
                        "--samples", str(args.samples), "--at", f"vin={vin}"],
                       cwd=ROOT, capture_output=True, text=True)
        nominal = code_of(RUNS / f"tt_vin_{vin}")
        codes = [code_of(RUNS / f"tt_vin_{vin}_sample_{seed}") for seed in range(1, args.samples + 1)]
        failed = [seed for seed, code in zip(range(1, args.samples + 1), codes) if code is None]
        failures += len(failed) + (nominal is None)
        good = [code for code in codes if code is not None]
        rows.append((vin, nominal, codes, good, failed))

    lines = [
        "# Namquill codes under mismatch",
        "",
        f"The six DC levels were converted at tt with the whole circuit's device and capacitor mismatch,",
        f"one fixed seed (1 to {args.samples}) a sample, by `make mismatch` on {date.today().isoformat()} at commit",
        f"{commit()} (`signoff sim signoff/namquill.toml convert --corner tt --samples {args.samples}`).",
        "The nominal code is the same run without mismatch. The error is the distance from the ideal code",
        "centre, 512 vin / VREF + 511.5. A sample that gave no code is listed as failed.",
        "",
        "| vin (V) | Ideal centre | Nominal | Codes, seed 1 first | Mean | Sigma (LSB) | Worst error (LSB) | Failed |",
        "|---:|---:|---:|---|---:|---:|---:|---|",
    ]
    for vin, nominal, codes, good, failed in rows:
        centre = ideal_centre(vin)
        listed = " ".join("-" if code is None else str(code) for code in codes)
        mean = f"{statistics.fmean(good):.2f}" if good else "-"
        sigma = f"{statistics.stdev(good):.2f}" if len(good) > 1 else "-"
        worst = f"{max(abs(code - centre) for code in good):.2f}" if good else "-"
        lines.append(f"| {vin} | {centre:.2f} | {nominal if nominal is not None else 'failed'} | {listed} | "
                     f"{mean} | {sigma} | {worst} | {', '.join(map(str, failed)) or 'none'} |")
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
