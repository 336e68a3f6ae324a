# ==============================================================================
# blocks.py   Block simulations that give the model its parameters
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from .netlist import GROUPS
from .sar import bits_of, words_n
from .spice import INTEGRATION, SimulationError, figures, measures, run

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "spice" / "sar_analog.spice"
NOISE_DECK = ROOT / "benches" / "comp_noise.sp"

PERIOD = 833.333e-9
SETTLE_TIME = PERIOD / 2 - 2e-9      # D moves 1 ns after the edge, CKC rises half a period later
MIM_SIGMA_UM = 0.0047                # kit MIM mismatch, relative, um over root area

# The threshold sweep samples at its operating point and holds its words, so
# SMPT falls after a quarter period and the comparator decides twice a period.
# A 20 ps reference at both timings put the threshold within one sweep step.
SWEEP_SAMPLE = PERIOD / 4
SWEEP_CYCLE = PERIOD / 2

# Threshold sweeps, window (V) and measured decisions. The comparator with the
# DAC at its pins repeats its decisions to about 0.45 mV at ss_1v62_hot_low,
# where a 20 ps trapezoidal reference decided high at -0.57 mV and low at
# -0.15 mV, so the first sweep steps at about 0.9 mV and covers +-3.5 mV. The
# wider ones serve a comparator whose own offset is large, as in a mismatch
# sample.
SWEEPS = ((4e-3, 8), (12e-3, 12), (24e-3, 12))

# Each measured decision follows a priming decision forced by a step of
# PRIME_VOLTS on the two references, which moves the pins by about 19 mV, so
# every measured decision has the same history. Without it the sweep at
# ss_1v62_hot_low decided high at -0.76 mV and low at -0.33 mV, at a 1 ns step
# and with backward Euler alike. The priming sign is that of the converter's
# ninth decision, which precedes the tenth in the conversion.
PRIME_VOLTS = 20e-3
PRIME_LEAD = 200e-9                  # pulse starts this long before its edge
PRIME_HOLD = 150e-9                  # and ends this long after it

# With gear alone the sweep decided high 0.1 to 1 mV below where a 20 ps
# trapezoidal reference flipped, and with trtol=3 it still strayed once at
# mid-scale. trtol=1 agreed with the reference at three codes, for about two
# thirds more time points.
SWEEP_TOLERANCE = ".options trtol=1"


def opening(title, header, netlist):
    return [title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', ""]


# ------------------------------------------------------------------------------
# Array groups and top-plate parasitics
# ------------------------------------------------------------------------------

def capacitance(folder, header, netlist):
    """Each group's value and the top plate's other capacitance, from one AC point.

    The top plate carries the comparator input (clock low) and the open
    top-plate switch, as in the converter. The switch and the comparator see
    VCM, so their junctions sit where they do while converting.
    """
    senses = [f"s{port.lower()}" for port in GROUPS]
    lines = opening("model capacitance: DAC groups and top-plate parasitics", header, netlist)
    lines += [
        "vvdd vdd 0 {vdd}",
        "vref_cm cm 0 {vcm}",
        "vtop top 0 dc {vcm} ac 1",
        "xarray top " + " ".join(senses) + " cdac",
    ]
    lines += [f"v{sense} {sense} 0 0" for sense in senses]
    lines += [
        "xcomp vdd 0 0 cm top q qb comparator",
        "xswitch vdd 0 cm top 0 topsw",
        "",
        ".control",
        "ac lin 1 1meg 1meg",
        "let omega = 2*pi*1e6",
        "let c_top = -imag(i(vtop))/omega",
    ]
    lines += [f"let c_{sense} = imag(i(v{sense}))/omega" for sense in senses]
    lines += ["print c_top " + " ".join(f"c_{sense}" for sense in senses), ".endc", ".end", ""]

    values = figures(folder, "capacitance", "\n".join(lines), ["c_top"] + [f"c_{sense}" for sense in senses])
    groups = np.array([values[f"c_{sense}"] for sense in senses])
    parasitic = values["c_top"] - groups.sum()
    if np.any(groups <= 0) or parasitic <= 0:
        raise SimulationError(f"capacitance gave groups {groups} and parasitic {parasitic}")
    return groups, parasitic


def group_sigma(groups):
    """Relative sigma of each group: the unit's over root mult, mult units in parallel."""
    return np.array([MIM_SIGMA_UM / math.sqrt(group.width_um * group.length_um) / math.sqrt(group.mult)
                     for group in groups])


# ------------------------------------------------------------------------------
# Comparator noise
# ------------------------------------------------------------------------------

def comparator_noise(folder, header, netlist):
    """vn at the comparator pins, rms, from the noise bench's own deck."""
    body = NOISE_DECK.read_text().split("\n", 1)[1]
    deck = "\n".join(opening("model comparator noise", header, netlist)) + body
    return figures(folder, "noise", deck, ["vn_in_uv"])["vn_in_uv"] * 1e-6


# ------------------------------------------------------------------------------
# Driver settling
# ------------------------------------------------------------------------------

def settling_deck(header, netlist):
    """One driver stepping up and down into 64 units.

    One driver carries 64 units on every group that has them (B9 to B7), so
    it is loaded with B7 and a grounded top plate.
    """
    up, down = 200e-9, 1000e-9
    lines = opening("model settling: one driver into 64 units", header, netlist)
    lines += [
        "vvdd vdd 0 {vdd}",
        "vvref vrefs 0 {vref}",
        "rref vrefs vref 20",
        "vz zs 0 pwl(0 {vdd} 100n {vdd} 102n 0)",
        "rz zs z 100",
        f"vd ds 0 pwl(0 0 {up - 2e-9} 0 {up} {{vdd}} {down - 2e-9} {{vdd}} {down} 0)",
        "rd ds d 100",
        "xdut vdd 0 vref d z out drv",
        "xload 0 0 0 out 0 0 0 0 0 0 0 cdac",
        "",
        INTEGRATION,
        ".tran 0.2n 1800n",
        f".meas tran v_low    find v(out) at={up - 10e-9}",
        f".meas tran v_up     find v(out) at={up + SETTLE_TIME}",
        f".meas tran v_high   find v(out) at={down - 10e-9}",
        f".meas tran v_down   find v(out) at={down + SETTLE_TIME}",
        ".meas tran v_ground find v(out) at=1790n",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settling(folder, header, netlist):
    """Residue of a driver step after SETTLE_TIME, the worse of its two edges."""
    values = figures(folder, "settling", settling_deck(header, netlist), ["v_low", "v_up", "v_high", "v_down", "v_ground"])
    step_up = values["v_high"] - values["v_low"]
    step_down = values["v_high"] - values["v_ground"]
    if step_up < 1.0 or step_down < 1.0:
        raise SimulationError(f"the driver stepped by {step_up:.3f} and {step_down:.3f} V")
    residue = max(abs(values["v_high"] - values["v_up"]) / step_up,
                  abs(values["v_down"] - values["v_ground"]) / step_down)
    return residue


# ------------------------------------------------------------------------------
# Comparator threshold with the DAC at its pins
# ------------------------------------------------------------------------------

def split_analog():
    """sar_analog with the N array's drivers on a reference of their own."""
    text = ANALOG.read_text()
    text, renamed = re.subn(r"(?mi)^\.subckt\s+sar_analog\s+VDD\s+VSS\s+VREF\s",
                            ".subckt sar_analog_split VDD VSS VREF VREFN ", text)
    text, moved = re.subn(r"(?m)^(XDN\w+\s+VDD\s+VSS\s+)VREF\b", r"\1VREFN", text)
    if renamed != 1 or moved == 0:
        raise SimulationError("spice/sar_analog.spice no longer has the ports or drivers that split_analog expects")
    return text


def state_words(code):
    """Trial words of the tenth decision that ends in this code."""
    trial = (code & 0x3FE) | 1
    return trial, words_n(trial)


def level_ratio(farads, word_p, word_n):
    """Threshold input of these words over VREF: sum C_i (D_Pi - D_Ni) / sum C_i."""
    difference = bits_of([word_p])[0] - bits_of([word_n])[0]
    return float(np.asarray(farads) @ difference / np.sum(farads))


def dac_offset(folder, header, netlist, code, farads, sweeps=SWEEPS):
    """Threshold of the first sweep that moves the decision, the next ones wider.

    A sweep whose decisions are not monotonic fails at once.
    """
    for window, decisions in sweeps:
        pins, decided = offset_sweep(folder, header, netlist, code, farads, window, decisions)
        if any(decided) and not all(decided):
            return threshold(pins, decided)
    return threshold(pins, decided)


def sweep_edges(decisions):
    """CKC rising edges of the threshold sweep, a priming edge before each measured one."""
    first = SWEEP_SAMPLE + PERIOD
    return [first + index * SWEEP_CYCLE for index in range(2 * decisions)]


def priming_high(code):
    """Sign of the ninth decision of `code`, which kept or cleared B1."""
    return bool((code >> 1) & 1)


def offset_deck(header, netlist, code, farads, window, decisions=12):
    """Deck of the threshold sweep at the tenth decision of `code`.

    The arrays sample the threshold input of that decision, computed from the
    simulated groups, and hold its words. The comparator then decides once a
    sweep cycle while the two arrays' references move apart. The P array's VREF
    rises and the N array's falls, which sweeps the pins over about +-window.
    Every other decision is a priming one, forced to the sign of the ninth
    decision by a pulse on both references. The flip point of the measured
    decisions is the threshold, kickback into the floating top plates included.
    """
    word_p, word_n = state_words(code)
    ratio = level_ratio(farads, word_p, word_n)
    edges = sweep_edges(decisions)
    start = edges[0] - SWEEP_CYCLE / 2
    stop = start + (len(edges) + 0.5) * SWEEP_CYCLE
    priming = edges[0] - PRIME_LEAD
    # a higher P reference lowers V(INP) - V(INN), so a high priming decision lowers it
    prime = -PRIME_VOLTS if priming_high(code) else PRIME_VOLTS
    lines = opening(f"model offset: comparator on the DAC, words {word_p:010b} {word_n:010b}", header, netlist)
    lines += [split_analog(), ""]
    lines += [
        f".param tc={PERIOD} tcyc={SWEEP_CYCLE} tsmpt={SWEEP_SAMPLE} ed=0.5n dl=1n",
        f".param vth={{vref*{ratio:.9f}}}",
        f".param sweep={{4*{window}}} prime={prime}",
        "",
        "* supplies and references, the P and N references sweeping apart",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vvref vrefpa 0 pwl(0 {vref+sweep/4} " + f"{start} {{vref+sweep/4}} {stop} {{vref-sweep/4}})",
        f"vprimep vrefps vrefpa pulse(0 {{prime}} {priming} 2n 2n {PRIME_LEAD + PRIME_HOLD} {{2*tcyc}})",
        "rvref vrefps vrefp 20",
        "vvrefn vrefna 0 pwl(0 {vref-sweep/4} " + f"{start} {{vref-sweep/4}} {stop} {{vref+sweep/4}})",
        f"vprimen vrefns vrefna pulse(0 {{-prime}} {priming} 2n 2n {PRIME_LEAD + PRIME_HOLD} {{2*tcyc}})",
        "rvrefn vrefns vrefn 20",
        "vvcm vcms 0 {vcm}",
        "rvcm vcms vcm 1k",
        "vinp vinps 0 {0.75+vth/2}",
        "vinn vinns 0 {0.75-vth/2}",
        "rinp vinps vinp 1k",
        "rinn vinns vinn 1k",
        "",
        "* controls through the kit buffers",
        "vsmp smp_l 0 pwl(0 {vdd} {tsmpt+tc/2+dl} {vdd} {tsmpt+tc/2+dl+ed} 0)",
        "vsmpt smpt_l 0 pwl(0 {vdd} {tsmpt+dl} {vdd} {tsmpt+dl+ed} 0)",
        f"vckc ckc_l 0 pulse(0 {{vdd}} {edges[0]} {{ed}} {{ed}} {{tcyc/2-ed}} {{tcyc}})",
        "xbsmp smp_l 0 0 vddd vddd smp sky130_fd_sc_hd__buf_2",
        "xbsmpt smpt_l 0 0 vddd vddd smpt sky130_fd_sc_hd__buf_2",
        "xbckc ckc_l 0 0 vddd vddd ckc sky130_fd_sc_hd__buf_2",
        "",
        "* words of the tenth decision",
    ]
    for name, word in (("dp", word_p), ("dn", word_n)):
        for bit in range(9, -1, -1):
            lines.append(f"v{name}{bit} {name}{bit} 0 {{{'vdd' if (word >> bit) & 1 else 0}}}")
    lines += [
        "",
        "* analog core, the comparator loaded as in the converter",
        "xadc vdd 0 vrefp vrefn vcm vinp vinn smp smpt ckc",
        "+ " + " ".join(f"dp{bit}" for bit in range(9, -1, -1)),
        "+ " + " ".join(f"dn{bit}" for bit in range(9, -1, -1)) + " cmp cmpb sar_analog_split",
        "xinvq cmp 0 0 vddd vddd q_load sky130_fd_sc_hd__inv_1",
        "xinvqb cmpb 0 0 vddd vddd cmp_load sky130_fd_sc_hd__inv_1",
        "cload q_load 0 2f",
        "",
        "* decisions",
        INTEGRATION,
        SWEEP_TOLERANCE,
        f".tran 10n {edges[-1] + SWEEP_CYCLE / 2}",
        ".save v(xadc.topn) v(xadc.topp) v(cmp) v(vdd)",
    ]
    for index in range(decisions):
        primed, measured = edges[2 * index], edges[2 * index + 1]
        lines.append(f".meas tran qp_{index} find v(cmp) at={primed + 0.45 * SWEEP_CYCLE}")
        lines.append(f".meas tran vn_{index} find v(xadc.topn) at={measured - 2e-9}")
        lines.append(f".meas tran vp_{index} find v(xadc.topp) at={measured - 2e-9}")
        lines.append(f".meas tran q_{index} find v(cmp) at={measured + 0.45 * SWEEP_CYCLE}")
    lines += [".meas tran v_supply find v(vdd) at=1n", ".end", ""]
    return "\n".join(lines)


def offset_sweep(folder, header, netlist, code, farads, window, decisions=12):
    """Comparator decisions and V(INP) - V(INN) before each, with the DAC at its pins."""
    deck = offset_deck(header, netlist, code, farads, window, decisions)
    values = measures(run(folder, f"offset_{code}_{window * 1e3:g}mv", deck))
    supply = values["v_supply"]
    pins, decided = [], []
    for index in range(decisions):
        forced = values[f"qp_{index}"]
        if (forced > 0.9 * supply) != priming_high(code) or 0.1 * supply < forced < 0.9 * supply:
            raise SimulationError(f"offset run: priming decision {index} left Q at {forced:.3f} V")
        level = values[f"q_{index}"]
        if 0.1 * supply < level < 0.9 * supply:
            raise SimulationError(f"offset run: decision {index} left Q at {level:.3f} V")
        pins.append(values[f"vn_{index}"] - values[f"vp_{index}"])
        decided.append(level > supply / 2)
    return pins, decided


def threshold(pins, decided):
    """Midpoint of the lowest pin voltage decided high and the highest decided low.

    Sorted by pin voltage, the decisions must be all low and then all high. A
    mixed band means the run decided by something other than the input, such
    as a ringing latch, so it fails rather than giving a midpoint.
    """
    pins = np.asarray(pins, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if pins.ndim != 1 or pins.size != decided.size or pins.size < 2 or not np.all(np.isfinite(pins)):
        raise SimulationError(f"a threshold needs matching pin voltages and decisions, got {pins.size} and {decided.size}")
    if decided.all() or not decided.any():
        raise SimulationError(f"the sweep {pins.min() * 1e3:.2f} to {pins.max() * 1e3:.2f} mV never moved the decision")
    order = np.argsort(pins, kind="stable")
    pins, decided = pins[order], decided[order]
    lowest_high = pins[decided].min()
    highest_low = pins[~decided].max()
    if highest_low >= lowest_high:
        listed = ", ".join(f"{pin * 1e3:+.2f} mV {'high' if high else 'low'}" for pin, high in zip(pins, decided))
        raise SimulationError(f"the decisions are not monotonic in the sweep: {listed}")
    return (lowest_high + highest_low) / 2
