# ==============================================================================
# test_cells.py   Leaf cell unit benches and switch device kinds
# ==============================================================================

import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# locked corners, then the crossings of the specification's ranges
CORNER_FILES = (ROOT / "signoff" / "namquill.limits.toml", ROOT / "signoff" / "crossings.toml")
CELLS = ("cdac", "tgate", "drv", "topsw")
# simulated from their layouts, as the sign-off's configurations do
DRAWN = ("tgate", "drv", "topsw")

# 0.1 LSB of a 1.5 V reference over 512
TENTH_LSB_MV = 0.1 * 1500 / 512

# figure: (least, greatest)
BUDGETS = {
    "unit_drv": {
        "err_up_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        "err_down_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        # 1 % of the 3.84 pC that a full MSB step takes from VREF
        "q_cross_fc": (-40, 40),
        "droop_high_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        "droop_low_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
    },
    "unit_tgate": {
        "err_in_up_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        "err_in_down_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        "err_in_mid_lo_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        "err_in_mid_hi_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
    },
    "unit_topsw": {
        "err_top_high_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        "err_top_low_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        # common mode on both plates, about twice the ff_hot step
        "inject_mv": (-35, 0),
        "droop_top_high_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        "droop_top_low_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
        "droop_first_cycle_mv": (-TENTH_LSB_MV, TENTH_LSB_MV),
    },
    "unit_cdac": {
        "c_array_pf": (5.12 * 0.99, 5.12 * 1.01),
        "units_b9": (256 * 0.995, 256 * 1.005),
        "units_b1": (0.995, 1.005),
    },
}

RUNS = [("unit_drv", "tt"), ("unit_drv", "ss_cold"),
        ("unit_tgate", "tt"), ("unit_tgate", "ss_cold"), ("unit_tgate", "ff_hot"),
        ("unit_topsw", "tt"), ("unit_topsw", "ss_cold"), ("unit_topsw", "ss_hot"),
        ("unit_topsw", "ff_hot"), ("unit_topsw", "ff_1v62_hot_high"),
        ("unit_cdac", "tt")]


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def corner(name):
    for path in CORNER_FILES:
        for entry in tomllib.loads(path.read_text())["corner"]:
            if entry["name"] == name:
                return entry
    raise KeyError(name)


def cell_text(cell):
    if cell in DRAWN:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
    else:
        path = ROOT / "build" / "cells" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'make build' first")
    text = path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    return re.sub(r"^\.end\s*$", "", text, flags=re.M)


def deck(bench, corner_name):
    # The kit's plain corner section stands in for signoff's header, so the
    # capacitors stay nominal at every corner here.
    settings = corner(corner_name)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    params = " ".join(f"{key}={value}" for key, value in
                      {"vdd": settings["vdd"], **settings.get("params", {})}.items())
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    return "\n".join([f"{bench} at {corner_name}", f".lib {library} {settings['process']}",
                      f".temp {settings['temp']}", f".param {params}",
                      *(cell_text(cell) for cell in CELLS), body])


def figures(log):
    return {name.lower(): float(value)
            for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench,corner_name", RUNS, ids=[f"{b}-{c}" for b, c in RUNS])
def test_unit_bench_within_budget(bench, corner_name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with tempfile.TemporaryDirectory(prefix=f"{bench}_") as folder:
        path = Path(folder) / f"{bench}.sp"
        path.write_text(deck(bench, corner_name))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"^\s*error", log, re.M | re.I), log[-3000:]

    found = figures(log)
    misses = []
    for name, (least, greatest) in BUDGETS[bench].items():
        if name not in found:
            misses.append(f"{name} not printed")
        elif not least <= found[name] <= greatest:
            misses.append(f"{name} = {found[name]:g}, outside {least:g} to {greatest:g}")
    assert misses == []


# ------------------------------------------------------------------------------
# Switch devices that are off in a held state
# ------------------------------------------------------------------------------

# Every device of tgate and topsw is off in one of the held states, so no
# regular-Vt one may be short: an off pfet_01v8 0.84/0.15 leaks 37 nA at ff_hot.
REGULAR_VT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
SHORTEST_REGULAR_UM = 0.35
JUNCTION_KEYS = ("ad", "as", "pd", "ps")


def mos_devices(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not any(re.match(r"^\*?\*?\.subckt\s", line, re.I) for line in lines):
        raise ValueError(f"{path}: no subcircuit")

    devices = []
    for line in lines:
        tokens = line.split()
        models = [token for token in tokens if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", token)]
        if not models or tokens[0][0] in "*.":
            continue
        params = {key.lower(): value for key, _, value in
                  (token.partition("=") for token in tokens if "=" in token)}
        try:
            length = float(params["l"])
            for key in JUNCTION_KEYS:
                float(params[key])
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: {tokens[0]} has an unreadable length or junction area ({error})") from None
        devices.append((tokens[0], models[0], length))
    if not devices:
        raise ValueError(f"{path}: no MOS device")
    return devices


def short_regular_devices(path):
    return [name for name, model, length in mos_devices(path)
            if model in REGULAR_VT and length < SHORTEST_REGULAR_UM]


@pytest.mark.parametrize("cell", ["tgate", "topsw"])
def test_switch_cell_has_no_short_regular_vt_device(cell):
    path = ROOT / "build" / "cells" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'make netlists' first")
    assert len(mos_devices(path)) == 4
    assert short_regular_devices(path) == []


def test_short_regular_vt_inverter_is_found():
    assert short_regular_devices(CASES / "tgate_short_regular.spice") == ["XMNI", "XMPI"]


def test_regular_vt_length_boundary():
    # 0.35 passes, 0.34 fails, and a short hvt device is allowed
    assert short_regular_devices(CASES / "tgate_regular_boundary.spice") == ["XMPK"]


@pytest.mark.parametrize("case", ["tgate_garbled_length.spice", "tgate_no_areas.spice",
                                  "tgate_resistor.spice", "cdac_no_subckt.spice"])
def test_unreadable_switch_netlist_fails(case):
    with pytest.raises(ValueError):
        short_regular_devices(CASES / case)


def test_missing_switch_netlist_fails():
    with pytest.raises(FileNotFoundError):
        short_regular_devices(CASES / "no_such_tgate.spice")
