#!/usr/bin/env python3
# ==============================================================================
# convert.py   Whole-converter DC conversion bench on transistors
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.corner import environment, parameters  # noqa: E402
from model.netlist import NetlistError, logical_lines  # noqa: E402
from model.sar import dc_code, ideal_code  # noqa: E402
from model.spice import INTEGRATION, SimulationError, measures, run  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "sar_cosim.so"
ANALOG = ROOT / "spice" / "sar_analog.spice"

T_CLK = 833.333e-9
CYCLES = 12
BITS = 10
FIRST_EDGE = 1                         # cycle 0 of the first conversion, in periods
SECOND_START = FIRST_EDGE + CYCLES     # cycle 0 of the judged conversion
JUDGE = SECOND_START + CYCLES + 0.5    # middle of its data cycle
INPUT_FLIP = FIRST_EDGE + 6            # -vin to vin, during the first conversion
STOP = JUDGE + 0.1

# decision reference, outside the sign-off
REFERENCE = "CONVERT_REFERENCE"        # set to 1 for trapezoidal fine windows
FINE_STEP = 20e-12
FINE_BEFORE = 1e-9                     # window start before each nominal CKC edge
FINE_AFTER = 10e-9                     # window end after it; CKC rises 2.4 ns late at tt
FINE_HELD = 6e-9                       # fine steps needed after CKC crosses mid-rail
EVALUATIONS = range(2, CYCLES)         # cycles whose CKC rises, k = 2 to 11
STEPS_FILE = "reference_steps"

DRIVER_SUPPLY = "VDD_DRV"

# The sign-off run steps at up to 20 ns with a relative tolerance of 2e-3,
# which took a run at tt from 59 to 46 CPU-s with the same codes and power
# within 1 %. The reference keeps ngspice's defaults at a 10 ns step.
SIGNOFF_STEP = "20n"
SIGNOFF_TOLERANCE = ".options reltol=2e-3"
REFERENCE_STEP = "10n"


BenchError = SimulationError


# ------------------------------------------------------------------------------
# Drivers on a supply of their own
# ------------------------------------------------------------------------------

def drivers_apart(text):
    """sar_analog as sar_analog_drv, with every drv instance's VDD on its own port.

    Returns the text and the number of drivers moved.
    """
    if DRIVER_SUPPLY.lower() in text.lower():
        raise BenchError(f"sar_analog already uses {DRIVER_SUPPLY}")
    lines, inside, headers, moved = [], False, 0, 0
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 2 and words[1].lower() == "sar_analog":
            if words[2].upper() != "VDD":
                raise BenchError("sar_analog's first port is no longer VDD")
            line = " ".join([".subckt sar_analog_drv", words[2], DRIVER_SUPPLY, *words[3:]])
            inside, headers = True, headers + 1
        elif keyword == ".ends":
            if inside and len(words) > 1:
                line = ".ends sar_analog_drv"
            inside = False
        elif inside and keyword.startswith("x"):
            # the subcircuit is the last word that is not a parameter
            name = [word for word in words[1:] if "=" not in word][-1]
            if name.lower() == "drv":
                if len(words) < 3 or words[1].upper() != "VDD":
                    raise BenchError(f"driver {words[0]} takes its supply from {words[1]}, not VDD")
                line = " ".join([words[0], DRIVER_SUPPLY, *words[2:]])
                moved += 1
        lines.append(line)
    if headers != 1:
        raise BenchError(f"found {headers} definitions of sar_analog, expected one")
    if moved == 0:
        raise BenchError("found no drv instance in sar_analog")
    return "\n".join(lines) + "\n", moved


# ------------------------------------------------------------------------------
# Fine windows of the decision reference
# ------------------------------------------------------------------------------

def fine_windows():
    """Start and end of the fine-step window around every CKC rising edge."""
    edges = [(start + cycle + 0.5) * T_CLK for start in (FIRST_EDGE, SECOND_START) for cycle in EVALUATIONS]
    return [(edge - FINE_BEFORE, edge + FINE_AFTER) for edge in edges]


def fine_source(windows):
    """A dummy source whose corners, every FINE_STEP over each window, are breakpoints."""
    points = ["0 0"]
    for start, end in windows:
        count = round((end - start) / FINE_STEP)
        points += [f"{start + index * FINE_STEP:.12e} {index % 2}" for index in range(count + 1)]
    lines = ["vfine fine 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines[-1] += ")"
    return lines + ["rfine fine 0 1meg"]


def step_check(times, ckc, vdd, windows, step=FINE_STEP):
    """Largest step and the point count over the windows, each window holding its CKC edge.

    A step that only overlaps a window counts in full. Times within a
    femtosecond of a window's ends count as on them, because the corners and
    the written time points are rounded.
    """
    touch = 1e-15
    times = [float(time) for time in times]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the reference's time points are missing or out of order")
    half = vdd / 2
    rises = [times[index] for index in range(1, len(times)) if ckc[index - 1] < half <= ckc[index]]
    if len(rises) != len(windows):
        raise BenchError(f"CKC rose {len(rises)} times, the reference has {len(windows)} windows")
    for rise, (start, end) in zip(rises, windows):
        if not start <= rise <= end - FINE_HELD:
            raise BenchError(f"CKC rose at {rise * 1e9:.3f} ns, outside its window "
                             f"{start * 1e9:.3f} to {end * 1e9 - FINE_HELD * 1e9:.3f} ns")
    largest, count = 0.0, 0
    for start, end in windows:
        inside = [(earlier, later) for earlier, later in zip(times, times[1:])
                  if later > start + touch and earlier < end - touch]
        if not inside:
            raise BenchError(f"no time point near the window at {start * 1e9:.3f} ns")
        largest = max(largest, *(later - earlier for earlier, later in inside))
        count += sum(1 for time in times if start - touch <= time <= end + touch)
    if largest > step * (1 + 1e-6):
        raise BenchError(f"a step of {largest * 1e12:.2f} ps falls in a fine window, above {step * 1e12:g} ps")
    return largest, count


def read_steps(path):
    """Time and V(CKC) columns that wrdata wrote."""
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the reference's steps can't be checked")
    times, ckc = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, volts = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path.name} line {number} is not a time and a voltage: {line!r}") from None
        times.append(time)
        ckc.append(volts)
    return times, ckc


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, vin, reference=False):
    dp = [f"dp{i}" for i in range(9, -1, -1)]
    dn = [f"dn{i}" for i in range(9, -1, -1)]
    data = [f"data{i}" for i in range(9, -1, -1)]
    controls = ["smp", "smpt", "ckc", *dp, *dn]
    outputs = [*controls, *data, "valid"]

    analog, _ = drivers_apart(ANALOG.read_text())
    lines = [
        "* convert: whole converter, -vin then vin",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        analog,
        f".param tclk={T_CLK} vin={vin}",
        "",
        "* supplies, the drivers' VDD apart, VDDD for the logic buffers",
        "vvdd vdd 0 {vdd}",
        "vvdd_drv vdd_drv 0 {vdd}",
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
        "* clock, reset and start, held high for back-to-back conversions",
        f"vclk clk_src 0 pulse(0 {{vdd}} {{{FIRST_EDGE}*tclk-1n}} 2n 2n {{tclk/2-2n}} {{tclk}})",
        "rclk clk_src clk 100",
        "vrst rst_src 0 pwl(0 0 {tclk/2} 0 {tclk/2+2n} {vdd})",
        "rrst rst_src rst_n 100",
        "vstart start_src 0 {vdd}",
        "rstart start_src start 100",
        "",
        "* converter",
        "xadc vdd vdd_drv 0 vref vcm vinp vinn smp smpt ckc " + " ".join(dp + dn) + " cmp cmpb sar_analog_drv",
        "",
        "* decision to the logic, both latch outputs equally loaded",
        "xinvq cmp 0 0 vddd vddd q_load sky130_fd_sc_hd__inv_1",
        "xinvqb cmpb 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__inv_1",
        "cload_q q_load 0 2f",
        "",
        "* controller",
        "abridge_in [clk rst_n start cmp_logic] [d_clk d_rst_n d_start d_cmp] bridge_in",
        ".model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})",
        "acontrol [d_clk d_rst_n d_start d_cmp] [" + " ".join(f"d_{name}" for name in outputs) + "] sar_ctrl",
        '.model sar_ctrl d_cosim(simulation="./sar_cosim.so" delay=1n)',
        "abridge_out [" + " ".join(f"d_{name}" for name in outputs) + "] [" + " ".join(f"{name}_l" for name in outputs) + "] bridge_out",
        ".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)",
        "",
        "* kit buffers on VDDD between the logic and the analog blocks",
    ]
    lines += [f"xbuf_{name} {name}_l 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2" for name in controls]
    lines += [""]
    if reference:
        lines += ["* reference: trapezoidal, time points every 20 ps over each evaluation"]
        lines += fine_source(fine_windows())
    else:
        lines += [INTEGRATION, SIGNOFF_TOLERANCE]

    judged = f"from={SECOND_START * T_CLK:.9e} to={(SECOND_START + CYCLES) * T_CLK:.9e}"
    figures = [
        f"meas tran i_vdd avg i(vvdd) {judged}",
        f"meas tran i_vdd_drv avg i(vvdd_drv) {judged}",
        f"meas tran i_vref avg i(vvref) {judged}",
        f"meas tran v_valid find v(valid_l) at={JUDGE * T_CLK:.9e}",
        f"meas tran v_valid_first find v(valid_l) at={(SECOND_START + 0.5) * T_CLK:.9e}",
    ]
    figures += [f"meas tran v_{name} find v({name}_l) at={JUDGE * T_CLK:.9e}" for name in data]
    figures += [f"meas tran v_{name}_first find v({name}_l) at={(SECOND_START + 0.5) * T_CLK:.9e}" for name in data]
    transient = f"tran {REFERENCE_STEP if reference else SIGNOFF_STEP} {STOP * T_CLK:.9e}"
    lines += [
        "",
        "* figures",
        ".save i(vvdd) i(vvdd_drv) i(vvref) valid_l " + " ".join(f"{name}_l" for name in data)
        + (" ckc" if reference else ""),
    ]
    # A batch run with a control block would run a .tran line and every .meas
    # line once more, so the reference runs and measures in its control block.
    if reference:
        lines += [".control", transient, *figures, f"wrdata {STEPS_FILE} v(ckc)", "rusage time", ".endc"]
    else:
        lines += ["." + transient, *("." + line for line in figures)]
    lines.append(".end")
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


def vdd_uw(values, vdd):
    """All VDD power, the drivers' included."""
    return supply_uw(values["i_vdd"], vdd) + supply_uw(values["i_vdd_drv"], vdd)


def power_uw(values, vdd, vref):
    return vdd_uw(values, vdd) + supply_uw(values["i_vref"], vref)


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

    reference = os.environ.get(REFERENCE, "") not in ("", "0")
    log = run(folder, "convert", deck(header, netlist, vin, reference))

    values = measures(log)
    if reference:
        largest, count = step_check(*read_steps(folder / STEPS_FILE), vdd, fine_windows())
        print(f"fine_windows = {len(fine_windows())}")
        print(f"fine_points = {count}")
        print(f"fine_max_step_ps = {largest * 1e12:.3f}")
    first = code_from(values, vdd, "_first")
    code = code_from(values, vdd)
    print(f"code_first = {first}")
    print(f"code_first_ideal = {ideal_centre(-vin, vref):.3f}")
    print(f"code = {code}")
    print(f"code_ideal = {ideal_centre(vin, vref):.3f}")
    print(f"code_error_lsb = {code_error_lsb(code, vin, vref):.4f}")
    print(f"power_uw = {power_uw(values, vdd, vref):.4f}")
    print(f"power_vdd_uw = {vdd_uw(values, vdd):.4f}")
    print(f"power_drv_uw = {supply_uw(values['i_vdd_drv'], vdd):.4f}")
    print(f"power_vref_uw = {supply_uw(values['i_vref'], vref):.4f}")
    if reference:
        return 0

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
