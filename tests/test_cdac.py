# ==============================================================================
# test_cdac.py   Unit counts and m = mult of the capacitor DAC
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "cells" / "cdac.spice"
CASES = ROOT / "tests" / "cases"

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNITS = {"B9": 256, "B8": 128, "B7": 64, "B6": 32, "B5": 16,
         "B4": 8, "B3": 4, "B2": 2, "B1": 1, "BX": 1}
UNIT_FARADS = 10e-15
UNIT_TOLERANCE = 0.002
ARRAY_TOLERANCE = 0.01


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit figures at tt
# ------------------------------------------------------------------------------

def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk) / "sky130A" / "libs.tech" / "combined"


def read_mim_kit(root):
    """Capacitance per area (F/um2) and width offset (um) of cap_mim_m3_1 at tt."""
    library = (root / "sky130.lib.spice").read_text()
    section = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt", library, re.M | re.S)
    if not section:
        raise NetlistError("no tt section in sky130.lib.spice")
    factor = re.search(r"^\.param corner_factor\s*=\s*(\S+)", section.group(1), re.M)
    include = re.search(r"^\.include (\S*parameters_cap_\w+\.spice)", section.group(1), re.M)
    if not factor or not include:
        raise NetlistError("tt section lacks corner_factor or the capacitor parameters")
    corner_factor = float(factor.group(1))

    parameters = (root / include.group(1)).read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param {name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}",
                          parameters, re.M)
        if not found:
            raise NetlistError(f"{name} not found in {include.group(1)}")
        values[name] = float(found.group(1)) + corner_factor * float(found.group(2))

    # the formula below must still be the kit's
    model = (root / "continuous" / "models_capacitors.spice").read_text()
    body = re.search(rf"^\.subckt\s+{MIM}\b(.*?)^\.ends", model, re.M | re.S)
    if not body or "wc = {w+sw_cap_mim_dw*1e6}" not in body.group(1) \
            or "carea = {sw_cap_mim_ca*wc*lc" not in body.group(1):
        raise NetlistError("the kit's cap_mim_m3_1 formula has changed")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_farads(width, length, kit):
    per_area, offset = kit
    return per_area * (width + offset) * (length + offset)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse_number(token):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([fpnumk]?)", token.lower())
    if not found:
        raise NetlistError(f"not a number: {token!r}")
    return float(found.group(1)) * suffixes.get(found.group(2), 1.0)


def read_cdac(text):
    """Ports and MIM instances of the cdac subcircuit."""
    lines = logical_lines(text)
    header = [line for line in lines if re.match(r"^(\*\*)?\.subckt\s+cdac\s", line, re.I)]
    if len(header) != 1:
        raise NetlistError("no single '.subckt cdac' line")
    ports = header[0].split()[2:]

    instances = []
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X"):
            continue
        if MIM not in (token.lower() for token in tokens):
            continue
        model_at = [token.lower() for token in tokens].index(MIM)
        if model_at != 3:
            raise NetlistError(f"{tokens[0]}: expected two nodes before {MIM}")
        parameters = {}
        for token in tokens[4:]:
            if "=" not in token:
                raise NetlistError(f"{tokens[0]}: stray token {token!r}")
            key, value = token.split("=", 1)
            parameters[key.lower()] = parse_number(value)
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{tokens[0]}: no {key}")
        instances.append({"name": tokens[0], "top": tokens[1], "bottom": tokens[2],
                          "w": parameters["w"], "l": parameters["l"],
                          "m": parameters.get("m"), "mult": parameters.get("mult")})
    if not instances:
        raise NetlistError(f"no {MIM} instance")
    return ports, instances


def audit(text, kit):
    """Every departure from the array plan, as a list of sentences."""
    ports, instances = read_cdac(text)
    problems = []
    if not ports or ports[0] != "TOP" or set(ports[1:]) != set(UNITS):
        problems.append(f"ports are {ports}")

    units = dict.fromkeys(UNITS, 0)
    total = 0.0
    for instance in instances:
        name = instance["name"]
        if instance["top"] != "TOP":
            problems.append(f"{name}: first terminal is {instance['top']}, not TOP")
        if instance["bottom"] not in units:
            problems.append(f"{name}: bottom plate on {instance['bottom']}")
            continue
        if instance["m"] is None or instance["mult"] is None:
            problems.append(f"{name}: needs both m and mult (m={instance['m']}, mult={instance['mult']})")
        elif instance["m"] != instance["mult"]:
            problems.append(f"{name}: m={instance['m']:g} differs from mult={instance['mult']:g}")
        unit = mim_farads(instance["w"], instance["l"], kit)
        if abs(unit / UNIT_FARADS - 1) > UNIT_TOLERANCE:
            problems.append(f"{name}: unit is {unit * 1e15:.4f} fF, not 10 fF")
        copies = instance["m"] if instance["m"] is not None else 1.0
        units[instance["bottom"]] += copies
        total += copies * unit

    for net, expected in UNITS.items():
        if units[net] != expected:
            problems.append(f"{net}: {units[net]:g} units, expected {expected}")
    nominal = sum(UNITS.values()) * UNIT_FARADS
    if abs(total / nominal - 1) > ARRAY_TOLERANCE:
        problems.append(f"array is {total * 1e12:.4f} pF, expected 5.12 pF within 1 %")
    return problems


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make netlists' first")
    return path.read_text()


# ------------------------------------------------------------------------------
# The built array
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return read_mim_kit(kit_root())


def test_built_array_matches_plan(kit):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make netlists' first")
    assert audit(NETLIST.read_text(), kit) == []


def test_kit_unit_known_answer(kit):
    # 2.086 um square with the kit's 0.15 um offset at 2 fF/um2
    assert mim_farads(2.086, 2.086, kit) == pytest.approx(9.9994e-15, rel=1e-4)


# ------------------------------------------------------------------------------
# Faulty netlists must be caught
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "cdac.spice")


@pytest.mark.parametrize("case", ["cdac_garbled_value.spice", "cdac_no_subckt.spice"])
def test_garbled_netlist_fails(kit, case):
    with pytest.raises(NetlistError):
        audit(load(CASES / case), kit)


def test_mult_alone_is_caught(kit):
    problems = audit(load(CASES / "cdac_mult_only.spice"), kit)
    assert any("XCB9" in problem and "needs both m and mult" in problem for problem in problems)
    assert any(problem.startswith("B9: 1 units") for problem in problems)


def test_m_alone_is_caught(kit):
    problems = audit(load(CASES / "cdac_m_only.spice"), kit)
    assert problems == ["XCB9: needs both m and mult (m=256.0, mult=None)"]


def test_short_group_is_caught(kit):
    problems = audit(load(CASES / "cdac_short_group.spice"), kit)
    assert problems == ["B8: 127 units, expected 128"]


def test_mult_below_m_is_caught(kit):
    text = load(CASES / "cdac_m_only.spice").replace("m=256", "m=256 mult=16")
    assert audit(text, kit) == ["XCB9: m=256 differs from mult=16"]


# ------------------------------------------------------------------------------
# ngspice takes m for the value and mult for the mismatch draw
# ------------------------------------------------------------------------------

def test_mult_scales_mismatch_in_ngspice():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make netlists' first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # 24 arrays, each with its own draw, B9 and B1 driven by 1 V at 1 MHz
    samples = 24
    netlist = NETLIST.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    netlist = re.sub(r"^\.end\s*$", "", netlist, flags=re.M)
    lines = ["cdac mismatch draw", f".lib {kit_root() / 'sky130.lib.spice'} tt_mm", netlist]
    for index in range(samples):
        lines += [f"xarray{index} 0 high{index} 0 0 0 0 0 0 0 low{index} 0 cdac",
                  f"vhigh{index} high{index} 0 dc 0 ac 1",
                  f"vlow{index} low{index} 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    lines += [f"print imag(i(vhigh{index})) imag(i(vlow{index}))" for index in range(samples)]
    lines += [".endc", ".end"]

    with tempfile.TemporaryDirectory(prefix="cdac_mm_") as folder:
        deck = Path(folder) / "mismatch.sp"
        deck.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]

    omega = 2 * math.pi * 1e6
    found = dict(re.findall(r"^imag\(i\((v\w+)\)\) = (\S+)", result.stdout, re.M))
    assert len(found) == 2 * samples, result.stdout[-2000:]
    high = [-float(found[f"vhigh{index}"]) / omega for index in range(samples)]
    low = [-float(found[f"vlow{index}"]) / omega for index in range(samples)]

    def spread(values):
        mean = sum(values) / len(values)
        return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean

    mean_high, spread_high = spread(high)
    mean_low, spread_low = spread(low)

    # B9 carries 256 times the value (plus its 128 fF plate load, B1 0.5 fF)
    assert (mean_high - 128e-15) / (mean_low - 0.5e-15) == pytest.approx(256, rel=0.01)
    # one unit draws 0.47 %/sqrt(5 um2) = 0.21 %; B9 with mult = 256 sixteen times less
    assert 0.0010 < spread_low < 0.0035, f"B1 spread {spread_low:.2e}"
    assert spread_high < spread_low / 8, f"B9 spread {spread_high:.2e} against B1 {spread_low:.2e}"
