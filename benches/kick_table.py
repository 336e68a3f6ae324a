#!/usr/bin/env python3
# ==============================================================================
# kick_table.py   Comparator kickback on the top plates, recorded in docs
# ==============================================================================

import argparse
import re
import sys
import tomllib
from datetime import date
from pathlib import Path

from records import commit

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ["kick_first_mv", "kick_last_mv", "kick_first_minus_mv", "kick_last_minus_mv"]
# corners of each configuration, the locked ones in its limits file
CONFIGS = {"namquill": "signoff/namquill.limits.toml", "crossings": "signoff/crossings.toml"}


def figures_of(log):
    """The kick figures a plate_swing run printed; a missing or garbled one raises ValueError."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if not match:
            raise ValueError(f"{name} is not printed")
        found[name] = float(match[1])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    rows = []
    for config, corners in CONFIGS.items():
        for corner in tomllib.loads((ROOT / corners).read_text())["corner"]:
            log = args.runs / config / "spec" / "plate_swing" / corner["name"] / "run.log"
            if not log.is_file():
                raise SystemExit(f"kick_table: {log} is missing; run signoff run signoff/{config}.toml first")
            rows.append((corner, figures_of(log.read_text())))

    lines = [
        "# Namquill comparator kickback",
        "",
        "The differential top-plate shift, TOPP - TOPN, over the 0.5 ns after CKC rises is printed by the",
        "bench plate_swing at the first and the last decision of a conversion at +0.95 and -0.95 of full",
        f"scale. The figures below come from the runs of `signoff run signoff/namquill.toml` and",
        f"`signoff run signoff/crossings.toml` at commit {commit()}, read on {date.today().isoformat()} by",
        "`make kickback` (schematic capacitor arrays, extracted comparator, switches and drivers). One LSB is 2.93 mV. The shift at the",
        "last decision is a code-dependent error. The error model takes its systematic offset from a threshold run with both arrays and their drivers at the comparator pins (model_offset_mv of convert), so this kickback is inside that figure.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | First, +0.95 (mV) | Last, +0.95 (mV) | First, -0.95 (mV) | Last, -0.95 (mV) |",
        "|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for corner, found in rows:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     + " | ".join(f"{found[name]:.3f}" for name in FIGURES) + " |")
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
