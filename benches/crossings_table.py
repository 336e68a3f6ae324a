#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py   Crossings run recorded as a table in docs
# ==============================================================================

import argparse
import csv
import json
import sys
import tomllib
from datetime import date
from pathlib import Path

from records import commit

ROOT = Path(__file__).resolve().parent.parent


def pivot(values, corners):
    """{(row, condition): {corner: value}} from values.csv rows, in file order."""
    table = {}
    for entry in values:
        corner, _, condition = entry["where"].partition(" ")
        if corner not in corners:
            raise ValueError(f"values.csv names corner {corner!r}, which the configuration does not have")
        table.setdefault((entry["row"], condition, entry["unit"]), {})[corner] = f"{float(entry['value']):.4g}"
    return table


def limits(config):
    return {row["name"]: ("at most " + str(row["max"])) if "max" in row else ("at least " + str(row["min"]))
            for row in config.get("spec", [])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "crossings")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "crossings.toml")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    config = tomllib.loads(args.config.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    report = json.loads((args.run / "report.json").read_text())
    with open(args.run / "spec" / "values.csv", newline="") as handle:
        table = pivot(list(csv.DictReader(handle)), corners)
    bounds = limits(config)
    items = {item["name"]: item["status"] for check in report["checks"].values()
             for item in check.get("items", [])}

    lines = [
        "# Namquill at the crossings",
        "",
        "The four crossings of the supply, temperature and passive ranges that the locked corners leave out",
        f"were run by `signoff run signoff/crossings.toml` at commit {commit()}, verdict {report['verdict']},",
        f"and tabulated on {date.today().isoformat()} by `make crossings`. The corners are listed below.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---:|---:|---|",
    ]
    for corner in config["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} |")
    lines += [
        "",
        "Each figure below is the one that run printed. A cell left empty had no value, which fails its row.",
        "",
        "| Row | Condition | Limit | Unit | " + " | ".join(corners) + " | Status |",
        "|---|---|---|---|" + "---:|" * len(corners) + "---|",
    ]
    for (row, condition, unit), figures in table.items():
        cells = " | ".join(figures.get(corner, "") for corner in corners)
        lines.append(f"| {row} | {condition} | {bounds.get(row, '')} | {unit} | {cells} | {items.get(row, 'not judged')} |")
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
