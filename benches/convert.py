#!/usr/bin/env python3
# ==============================================================================
# convert.py   Whole-converter DC conversion bench on transistors
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.corner import environment, parameters  # noqa: E402
from model.netlist import NetlistError  # noqa: E402
from model.sar import dc_code, ideal_code  # noqa: E402
from model.spice import SimulationError, measures, run  # noqa: E402
COSIM = ROOT / "build" / "cosim" / "sar_cosim.so"

T_CLK = 833.333e-9
CYCLES = 12
BITS = 10
FIRST_EDGE = 1                         # cycle 0 of the first conversion, in periods
SECOND_START = FIRST_EDGE + CYCLES     # cycle 0 of the judged conversion
JUDGE = SECOND_START + CYCLES + 0.5    # middle of its data cycle
INPUT_FLIP = FIRST_EDGE + 6            # -vin to vin, during the first conversion
STOP = JUDGE + 0.1


BenchError = SimulationError


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, vin):
    dp = [f"dp{i}" for i in range(9, -1, -1)]
    dn = [f"dn{i}" for i in range(9, -1, -1)]
    data = [f"data{i}" for i in range(9, -1, -1)]
    controls = ["smp", "smpt", "ckc", *dp, *dn]
    outputs = [*controls, *data, "valid"]

    lines = [
        "* convert: whole converter, -vin then vin",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "sar_analog.spice"}"',
        "",
        f".param tclk={T_CLK} vin={vin}",
        "",
        "* supplies, VDDD for the logic buffers",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 20",
        "vvcm vcm_src 0 {vcm}",
        "rvcm vcm_src vcm 1k",
        "",
        "* differential input around 0.75 V, -vin first",
        f"vvinp vinp_src 0 pwl(0 {{0.75-vin/2}} {{{INPUT_FLIP}*tclk}} {{0.75-vin/2}} {{{INPUT_FLIP}*tclk+10n}} {{0.75+vin/2}})",
        f"vvinn vinn_src 0 pwl(0 {{0.75+vin/2}} {{{INPUT_FLIP}*tclk}} {{0.75+vin/2}} {{{INPUT_FLIP}*tclk+10n}} {{0.75-vin/2}})",
        "rvinp vinp_src vinp 1k",
        "rvinn vinn_src vinn 1k",
        "",
        "* clock and reset",
        f"vclk clk_src 0 pulse(0 {{vdd}} {{{FIRST_EDGE}*tclk-1n}} 2n 2n {{tclk/2-2n}} {{tclk}})",
        "rclk clk_src clk 100",
        "vrst rst_src 0 pwl(0 0 {tclk/2} 0 {tclk/2+2n} {vdd})",
        "rrst rst_src rst_n 100",
        "",
        "* converter",
        "xadc vdd 0 vref vcm vinp vinn smp smpt ckc " + " ".join(dp + dn) + " cmp cmpb sar_analog",
        "",
        "* decision to the logic, both latch outputs equally loaded",
        "xinvq cmp 0 0 vddd vddd q_load sky130_fd_sc_hd__inv_1",
        "xinvqb cmpb 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__inv_1",
        "cload_q q_load 0 2f",
        "",
        "* controller",
        "abridge_in [clk rst_n cmp_logic] [d_clk d_rst_n d_cmp] bridge_in",
        ".model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})",
        "acontrol [d_clk d_rst_n d_cmp] [" + " ".join(f"d_{name}" for name in outputs) + "] sar_ctrl",
        '.model sar_ctrl d_cosim(simulation="./sar_cosim.so" delay=1n)',
        "abridge_out [" + " ".join(f"d_{name}" for name in outputs) + "] [" + " ".join(f"{name}_l" for name in outputs) + "] bridge_out",
        ".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)",
        "",
        "* kit buffers on VDDD between the logic and the analog blocks",
    ]
    lines += [f"xbuf_{name} {name}_l 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2" for name in controls]
    lines += [
        "",
        "* figures",
        f".tran 10n {{{STOP}*tclk}}",
        f".meas tran i_vdd avg i(vvdd) from={{{SECOND_START}*tclk}} to={{{SECOND_START + CYCLES}*tclk}}",
        f".meas tran i_vref avg i(vvref) from={{{SECOND_START}*tclk}} to={{{SECOND_START + CYCLES}*tclk}}",
        f".meas tran v_valid find v(valid_l) at={{{JUDGE}*tclk}}",
        f".meas tran v_valid_first find v(valid_l) at={{{SECOND_START + 0.5}*tclk}}",
    ]
    lines += [f".meas tran v_{name} find v({name}_l) at={{{JUDGE}*tclk}}" for name in data]
    lines += [f".meas tran v_{name}_first find v({name}_l) at={{{SECOND_START + 0.5}*tclk}}" for name in data]
    lines += [
        ".save i(vvdd) i(vvref) valid_l " + " ".join(f"{name}_l" for name in data),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def logic_level(volts, vdd, name):
    """1 or 0 for a bridged bit; a level between 10 % and 90 % of the rail is an error."""
    if volts >= 0.9 * vdd:
        return 1
    if volts <= 0.1 * vdd:
        return 0
    raise BenchError(f"{name} sits at {volts:.3f} V, neither logic level")


def code_from(values, vdd, suffix=""):
    if logic_level(values[f"v_valid{suffix}"], vdd, "valid" + suffix) != 1:
        raise BenchError("valid is low when the code is read" + (" (first conversion)" if suffix else ""))
    code = 0
    for bit in range(BITS - 1, -1, -1):
        code = 2 * code + logic_level(values[f"v_data{bit}{suffix}"], vdd, f"data{bit}{suffix}")
    return code


def ideal_centre(vin, vref):
    return 512 * vin / vref + 511.5


def code_error_lsb(code, vin, vref):
    return abs(code - ideal_centre(vin, vref))


def supply_uw(current, volts):
    # supply currents flow out of the sources' positive nodes, so ngspice reports them negative
    return -volts * current * 1e6


def power_uw(values, vdd, vref):
    return supply_uw(values["i_vdd"], vdd) + supply_uw(values["i_vref"], vref)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vin = float(environment("SIGNOFF_VIN"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; run make cosim")

    # ngspice may lower the case of a library path, so the model is linked here
    library = folder / COSIM.name
    library.unlink(missing_ok=True)
    library.symlink_to(COSIM)

    log = run(folder, "convert", deck(header, netlist, vin))

    values = measures(log)
    first = code_from(values, vdd, "_first")
    code = code_from(values, vdd)
    print(f"code_first = {first}")
    print(f"code_first_ideal = {ideal_centre(-vin, vref):.3f}")
    print(f"code = {code}")
    print(f"code_ideal = {ideal_centre(vin, vref):.3f}")
    print(f"code_error_lsb = {code_error_lsb(code, vin, vref):.4f}")
    print(f"power_uw = {power_uw(values, vdd, vref):.4f}")
    print(f"power_vdd_uw = {supply_uw(values['i_vdd'], vdd):.4f}")
    print(f"power_vref_uw = {supply_uw(values['i_vref'], vref):.4f}")

    # error model in DC mode: this corner's blocks, no mismatch, no noise
    found, _ = parameters(folder / "model", header, netlist, offset_code=ideal_code(vin, vref), noise=False)
    model = dc_code(found, vin)
    print(f"model_offset_mv = {found.offset_volts * 1e3:.4f}")
    print(f"model_code = {model}")
    print(f"agree_lsb = {abs(model - code)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, NetlistError, KeyError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
