# ==============================================================================
# corner.py   One corner's model parameters from its block simulations
# ==============================================================================

import os
from pathlib import Path

import numpy as np

from . import blocks
from .netlist import dac_groups
from .sar import Parameters
from .spice import SimulationError

MIDSCALE = 512


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def check_counts(groups, farads):
    """The simulated groups must scale with the netlist's unit counts (m)."""
    units = np.array([group.units for group in groups], dtype=float)
    unit = farads / units
    spread = unit.max() / unit.min() - 1
    if spread > 0.01:
        raise SimulationError(f"group values per unit differ by {100 * spread:.1f} %, so m and the value disagree")
    return unit.mean()


def parameters(folder, header, netlist, offset_code=MIDSCALE, noise=True):
    """Block simulations at the sign-off corner, then the model's Parameters.

    offset_code picks the DAC words at the comparator pins for the offset run.
    Without noise, the comparator noise run is left out and vn is zero (DC mode).
    """
    folder = Path(folder)
    groups = dac_groups(netlist)
    farads, parasitic = blocks.capacitance(folder, header, netlist)
    unit = check_counts(groups, farads)
    residue = blocks.settling(folder, header, netlist)
    offset = blocks.dac_offset(folder, header, netlist, offset_code, farads)
    vn = blocks.comparator_noise(folder, header, netlist) if noise else 0.0
    found = Parameters(
        vref=float(environment("SIGNOFF_VREF")),
        vcm=float(environment("SIGNOFF_VCM")),
        temp_c=float(environment("SIGNOFF_TEMP")),
        group_farads=farads,
        group_sigma=blocks.group_sigma(groups),
        parasitic_farads=parasitic,
        offset_volts=offset,
        noise_volts=vn,
        settle_residue=residue,
    )
    return found, unit


def report(found, unit):
    """Figure lines for the bench log."""
    return [
        f"c_unit_ff = {unit * 1e15:.4f}",
        f"c_parasitic_ff = {found.parasitic_farads * 1e15:.2f}",
        f"attenuation = {found.attenuation:.4f}",
        f"unit_sigma_pct = {100 * found.group_sigma[-1]:.4f}",
        f"offset_dac_mv = {found.offset_volts * 1e3:.4f}",
        f"vn_pins_uv = {found.noise_volts * 1e6:.2f}",
        f"ktc_pins_uv = {found.ktc_volts * 1e6:.2f}",
        f"settle_residue = {found.settle_residue:.3e}",
    ]
