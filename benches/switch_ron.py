#!/usr/bin/env python3
# ==============================================================================
# switch_ron.py   Transmission-gate on-resistance sweep, recorded in docs
# ==============================================================================

import argparse
import math
import os
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "namquill.limits.toml"
# the drawn cell as the sign-off extracts it (make extracted)
NETLIST = ROOT / "build" / "extracted" / "tgate.spice"

SWEEP_START = 0.0
SWEEP_STOP = 1.5
SWEEP_STEP = 0.05
VCM = 1.0
PROBE_VOLTS = 1e-3
SOURCE_OHMS = 1e3
LOADS = (2.56e-12, 5.12e-12)
SETTLING_WINDOW = 1.25e-6
# a full-scale step of VREF to 0.1 LSB of VREF / 512
TIME_CONSTANTS = math.log(512 / 0.1)


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def corner_settings(limits_path, name):
    corners = tomllib.loads(Path(limits_path).read_text()).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return {"name": name, "process": corner["process"],
                    "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    raise SweepError(f"corner {name} is not in {limits_path}")


def subckt_text(netlist_text, cell):
    """The cell as a plain subcircuit; xschem comments out its own .subckt lines."""
    lines = []
    found = False
    for line in netlist_text.splitlines():
        if line.startswith("**.subckt ") or line.startswith(".subckt "):
            found = found or line.split()[1] == cell
            line = line.lstrip("*")
        elif line.startswith("**.ends") or line.startswith(".ends"):
            line = ".ends"
        elif line.strip().lower() == ".end":
            continue
        lines.append(line)
    if not found:
        raise SweepError(f"no subckt {cell} in the netlist")
    return "\n".join(lines)


def sweep_points():
    count = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    return [round(SWEEP_START + index * SWEEP_STEP, 6) for index in range(count)]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def build_deck(subckt, cell, corner, library):
    # A sits 1 mV above B, and S is tied to VDD so the gate is on
    return f"""switch on-resistance, {corner['name']}
.lib {library} {corner['process']}
.temp {corner['temp']:g}
{subckt}
vvdd vdd 0 {corner['vdd']:g}
vin b 0 0
vprobe a b {PROBE_VOLTS:g}
xdut vdd 0 a b vdd {cell}
.control
set num_threads=1
set wr_singlescale
dc vin {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}
let ron = {PROBE_VOLTS:g} / (-i(vprobe))
wrdata ron.txt v(b) ron
.endc
.end
"""


def parse_table(text, expected):
    """Pairs (input volts, ohms) from wrdata's columns, in sweep order."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"unreadable line in the sweep: {line!r}") from None
        if len(numbers) != 3:
            raise SweepError(f"expected 3 columns, got {len(numbers)}: {line!r}")
        rows.append((numbers[1], numbers[2]))
    if len(rows) != len(expected):
        raise SweepError(f"{len(rows)} points, expected {len(expected)}")
    for (volts, ohms), want in zip(rows, expected):
        if abs(volts - want) > 1e-6:
            raise SweepError(f"point at {volts} V, expected {want} V")
        if not math.isfinite(ohms) or ohms <= 0:
            raise SweepError(f"on-resistance {ohms} at {volts} V")
    return rows


def run_sweep(netlist_path, cell, corner, pdk_root, folder):
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise SweepError(f"{netlist_path} is missing; run 'make build' first")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SweepError(f"{library} is missing")

    deck = Path(folder) / "switch_ron.sp"
    deck.write_text(build_deck(subckt_text(netlist_path.read_text(), cell), cell, corner, library))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "switch_ron.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise SweepError(f"ngspice failed (exit {result.returncode}):\n{log[-2000:]}")
    table = Path(folder) / "ron.txt"
    if not table.is_file():
        raise SweepError("ngspice wrote no sweep")
    return parse_table(table.read_text(), sweep_points())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(rows):
    return max(rows, key=lambda row: row[1])


def at_volts(rows, volts):
    for row in rows:
        if abs(row[0] - volts) < 1e-6:
            return row
    raise SweepError(f"no point at {volts} V")


def settling_time(ohms, farads):
    return (SOURCE_OHMS + ohms) * farads * TIME_CONSTANTS


def render(rows, corner, cell):
    worst_volts, worst_ohms = worst(rows)
    vcm_ohms = at_volts(rows, VCM)[1]
    sweep = (f"The on-resistance of the {cell} cell is taken from its extracted netlist in a DC sweep at "
             f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C), with S tied to "
             f"VDD and a {PROBE_VOLTS * 1e3:g} mV difference across the gate. Each value is that difference over "
             "the current it draws. The table below lists the sweep over the input range of the bottom-plate "
             "switches.")
    summary = (f"The worst value is {worst_ohms / 1e3:.2f} kOhm at {worst_volts:.2f} V, and at {VCM:g} V it is "
               f"{vcm_ohms / 1e3:.2f} kOhm. The top plates reset to VCM through topsw, whose settling is "
               "judged by its own unit bench.")
    settling = (f"A full-scale step settles to 0.1 LSB in {TIME_CONSTANTS:.2f} time constants. The table below "
                f"gives that time through the {SOURCE_OHMS / 1e3:g} kOhm source and the worst on-resistance, "
                "for the nominal MSB group and for a whole array, against the sampling window.")

    lines = ["<!-- Generated by benches/switch_ron.py (make ron); edit the script, not this file. -->", "",
             "# Switch on-resistance", "", "## 1. Sweep", "", textwrap.fill(sweep, 100), "",
             "| Input (V) | On-resistance (kOhm) |",
             "|----------:|---------------------:|"]
    lines += [f"| {volts:9.2f} | {ohms / 1e3:20.2f} |" for volts, ohms in rows]
    lines += ["", textwrap.fill(summary, 100), "", "## 2. Settling", "", textwrap.fill(settling, 100), "",
              "| Load (pF) | Time constant (ns) | Time to 0.1 LSB (ns) | Window (ns) |",
              "|----------:|-------------------:|---------------------:|------------:|"]
    for farads in LOADS:
        tau = (SOURCE_OHMS + worst_ohms) * farads
        lines.append(f"| {farads * 1e12:9.2f} | {tau * 1e9:18.1f} | {settling_time(worst_ohms, farads) * 1e9:20.1f} "
                     f"| {SETTLING_WINDOW * 1e9:11.0f} |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the tgate on-resistance and record it.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--cell", default="tgate")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SweepError("PDK_ROOT is not set")
        corner = corner_settings(arguments.limits, arguments.corner)
        with tempfile.TemporaryDirectory(prefix="switch_ron_") as folder:
            rows = run_sweep(arguments.netlist, arguments.cell, corner, pdk_root, folder)
        text = render(rows, corner, arguments.cell)
    except (SweepError, OSError, subprocess.SubprocessError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    worst_volts, worst_ohms = worst(rows)
    print(f"ron_worst_kohm = {worst_ohms / 1e3:.3f}")
    print(f"ron_worst_at_v = {worst_volts:.2f}")
    print(f"ron_vcm_kohm = {at_volts(rows, VCM)[1] / 1e3:.3f}")
    for farads in LOADS:
        print(f"settle_{farads * 1e12:.2f}pf_ns = {settling_time(worst_ohms, farads) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
