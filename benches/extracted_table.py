#!/usr/bin/env python3
# ==============================================================================
# extracted_table.py   Extracted leaf cells against the schematic run
# ==============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# configuration and the file that lists its corners
CONFIGS = {"namquill": "namquill.limits.toml", "crossings": "crossings.toml"}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# figure, heading, format
CONVERT = [("code_error_lsb", "Worst code error (LSB)", "{:.2f}"),
           ("power_uw", "Power (uW)", "{:.2f}"),
           ("power_vdd_uw", "VDD (uW)", "{:.2f}"),
           ("power_drv_uw", "Drivers' VDD (uW)", "{:.2f}"),
           ("power_vref_uw", "VREF (uW)", "{:.2f}"),
           ("model_offset_mv", "Model offset (mV)", "{:.3f}")]
PLATES = [("excursion_mv", "Plate excursion (mV)", "{:.1f}"),
          ("charge_loss_fc", "Charge loss (fC)", "{:.3f}"),
          ("i_idle_na", "Parked current (nA)", "{:.2f}")]
MODEL = [("c_unit_ff", "Unit (fF)", "{:.3f}"),
         ("c_parasitic_ff", "Top-plate parasitic (fF)", "{:.1f}"),
         ("attenuation", "Attenuation", "{:.4f}"),
         ("offset_dac_mv", "Offset with the DAC (mV)", "{:.3f}"),
         ("vn_pins_uv", "Noise (uV)", "{:.1f}"),
         ("settle_residue", "Settling residue", "{:.2e}"),
         ("sndr_db", "SNDR (dB)", "{:.2f}")]


# ------------------------------------------------------------------------------
# Logs of a sign-off run
# ------------------------------------------------------------------------------

def figures(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def runs(spec, bench, log):
    """{where: figures} for every run of a bench, from its run folders."""
    folder = spec / bench
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing")
    found = {where.name: figures(where / log) for where in sorted(folder.iterdir()) if where.is_dir()}
    if not found:
        raise FileNotFoundError(f"{folder} holds no runs")
    return found


def corners(run):
    """Corners of both configurations, in run order, and the spec folders."""
    order, folders = [], {}
    for config, listed in CONFIGS.items():
        spec = run / config / "spec"
        for corner in tomllib.loads((ROOT / "signoff" / listed).read_text())["corner"]:
            order.append(corner["name"])
            folders[corner["name"]] = spec
    return order, folders


def convert_worst(spec, corner):
    """Worst level of a corner: the largest code error, and the figures at the highest power."""
    levels = {where: values for where, values in runs(spec, "convert", "command.log").items()
              if where.startswith(corner + "_vin_")}
    if len(levels) != 6:
        raise ValueError(f"{spec} has {len(levels)} convert levels at {corner}, expected 6")
    highest = max(levels.values(), key=lambda values: values["power_uw"])
    worst = dict(highest)
    worst["code_error_lsb"] = max(abs(values["code_error_lsb"]) for values in levels.values())
    worst["codes"] = [int(values["code"]) for _, values in sorted(levels.items())]
    return worst


def collect(run):
    order, folders = corners(run)
    table = {}
    for corner in order:
        spec = folders[corner]
        values = convert_worst(spec, corner)
        values.update(runs(spec, "plate_swing", "run.log")[corner])
        values.update(runs(spec, "idle", "run.log")[corner])
        values.update(runs(spec, "model_sndr", "command.log")[corner])
        table[corner] = values
    return order, table


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rows(order, schematic, extracted, columns):
    lines = ["| Corner | " + " | ".join(f"{heading}, schematic | extracted" for _, heading, _ in columns) + " |",
             "|---|" + "---:|---:|" * len(columns)]
    for corner in order:
        cells = []
        for name, _, form in columns:
            for side in (schematic, extracted):
                value = side[corner].get(name)
                cells.append("" if value is None else form.format(value))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", type=Path, required=True, help="sign-off folder of the schematic run")
    parser.add_argument("--schematic-name", required=True, help="the schematic run, as the document names it")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--extracted-name", required=True, help="the extracted run, as the document names it")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    order, schematic = collect(args.schematic)
    extracted_order, extracted = collect(args.extracted)
    if extracted_order != order:
        raise ValueError(f"the runs hold different corners: {order} and {extracted_order}")
    moved = [corner for corner in order if schematic[corner]["codes"] != extracted[corner]["codes"]]

    lines = [
        "<!-- Generated by benches/extracted_table.py; edit the script, not this file. -->",
        "",
        "# Namquill with its leaf cells extracted",
        "",
        "## 1. Runs",
        "",
        f"The schematic figures come from the {args.schematic_name}, where only the comparator was",
        f"extracted. The extracted figures come from the {args.extracted_name}, where the comparator, tgate,",
        "topsw and drv are simulated from their layouts and the capacitor arrays stay schematic. Both",
        "runs hold the four locked corners and the four crossings, and each figure is the one printed in",
        "that run's logs.",
        "",
        "## 2. Conversion",
        "",
        "Each corner converts six levels. The code error is the worst of the six, and the power and",
        "its split by supply belong to the level that draws the most. The model offset is the DC-mode",
        "threshold that the model found at that level.",
        "",
        *rows(order, schematic, extracted, CONVERT),
        "",
        f"The six codes moved at {len(moved)} of {len(order)} corners"
        + (f" ({', '.join(moved)})." if moved else "."),
        "",
        "## 3. Plates and the parked core",
        "",
        "The table below gives the plate excursion, the top plates' charge loss over a conversion and the",
        "parked core's current. The schematic run took the charge loss from topsw's device currents, and",
        "the extracted run from each plate's drift after its decisions and its measured capacitance.",
        "",
        *rows(order, schematic, extracted, PLATES),
        "",
        "## 4. Error model",
        "",
        "The model reads the array from the netlist and simulates the comparator and one driver at each",
        "corner. Its parameters and its SNDR are listed below.",
        "",
        *rows(order, schematic, extracted, MODEL),
    ]
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FileNotFoundError, ValueError, KeyError) as error:
        print(f"extracted_table: {error}", file=sys.stderr)
        sys.exit(1)
