#!/usr/bin/env python3
# ==============================================================================
# logic_flow.py   sar_ctrl through ORFS, routed DRC, slack and power
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
CONFIG      = ROOT / "flow" / "config.mk"
SDC         = ROOT / "flow" / "sar_ctrl.sdc"
RUN_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS     = ("slow", "fast")
RC_RULES    = {"slow": "max", "fast": "min", "tt": "nom"}    # sky130A's calibre-fitted OpenRCX rules
DRC_MARKERS = "final_check"

# Power takes its activity from an Icarus simulation of the routed netlist on
# the kit's functional models, not from assumed toggle rates.
TESTBENCH   = ROOT / "flow" / "power_tb.v"
KIT         = "sky130A/libs.ref/sky130_fd_sc_hd"
TT_LIBERTY  = f"{KIT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# the kit's nearest Liberty to the converter's ff_hot corner (1.98 V, 85 C), hotter so leakier
HOT_LIBERTY = f"{KIT}/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
POWER_CORNERS = {"tt": (TT_LIBERTY, "tt"), "hot": (HOT_LIBERTY, "fast")}
CELL_MODELS = (f"{KIT}/verilog/primitives.v", f"{KIT}/verilog/sky130_fd_sc_hd.v")
VCD_SCOPE   = "power_tb/dut"
SEED        = 1
CONVERSIONS = 20
IDLE_CYCLES = 120
BITS        = 10

# testbench arguments, results presented and comparator evaluations in the window
ACTIVITIES = {
    "conversion": ([f"+conversions={CONVERSIONS}"], CONVERSIONS, CONVERSIONS * BITS),
    "idle":       ([f"+idle_cycles={IDLE_CYCLES}"], 0, 0),
}
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------

def route_violations(report, log):
    counts = re.findall(r"^drc_markers = (\d+)\s*$", log, re.M)
    if len(counts) != 1:
        raise FlowError("the DRC check printed no marker count")
    listed = len(re.findall(r"^violation type:", report, re.M))
    if listed != int(counts[0]):
        raise FlowError(f"the DRC report lists {listed} violations, the check counted {counts[0]}")
    return listed


def worst_slack(log):
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {side} slack '{found[0]}'") from None
        if not math.isfinite(value):
            raise FlowError(f"{side} slack is {found[0]}, so nothing was timed")
        slacks[side] = value
    return min(slacks.values())


def simulation_summary(log, codes, evaluations):
    """Checks the testbench's own count of what ran in its dump window."""
    found = re.findall(r"^power_tb: results (\d+) window_codes (\d+) window_ckc (\d+) "
                       r"wrong_codes (\d+) unknown_codes (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError("the gate-level simulation printed no summary, so it did not finish")
    results, window_codes, window_ckc, wrong, unknown = (int(value) for value in found[0])
    if wrong or unknown:
        raise FlowError(f"the routed netlist gave {wrong} wrong and {unknown} unknown codes in {results}")
    if window_codes != codes or window_ckc != evaluations:
        raise FlowError(f"the dump window held {window_codes} results and {window_ckc} evaluations, "
                        f"not {codes} and {evaluations}")


def activity_annotation(log):
    """Pins that took their activity from the VCD, which must be every pin."""
    annotated = re.findall(r"^Annotated (\d+) pin activities\.\s*$", log, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", log, re.M)
    if len(annotated) != 1 or len(missing) != 1:
        raise FlowError("read_vcd reported no annotation")
    if int(annotated[0]) == 0:
        raise FlowError("read_vcd annotated no pin, so the scope missed the design")
    if int(missing[0]):
        raise FlowError(f"{missing[0]} pins have no activity from the simulation")
    return int(annotated[0])


def power_split(log):
    """Internal, switching, leakage and total power in W, and the clock network's total."""
    headers = len(re.findall(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", log, re.M))
    if headers != 1:
        raise FlowError(f"expected one power report, found {headers}")
    rows = {}
    for group in POWER_GROUPS:
        found = re.findall(rf"^{group}\s+(.*)$", log, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one '{group}' row in the power report, found {len(found)}")
        fields = found[0].split()
        if len(fields) != 5 or not fields[4].endswith("%"):
            raise FlowError(f"unreadable '{group}' row in the power report: {found[0]}")
        try:
            values = [float(field) for field in fields[:4]]
        except ValueError:
            raise FlowError(f"unreadable '{group}' row in the power report: {found[0]}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise FlowError(f"'{group}' row in the power report holds {found[0]}")
        rows[group] = values

    internal, switching, leakage, total = rows["Total"]
    if total <= 0:
        raise FlowError("the power report gives no power")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError("the power report's parts do not add up to its total")
    return {"internal": internal, "switching": switching, "leakage": leakage,
            "total": total, "clock": rows["Clock"][3]}


# ------------------------------------------------------------------------------
# OpenROAD sessions
# ------------------------------------------------------------------------------

DRC_SCRIPT = """\
read_db {odb}
drt::check_drc -output_file {report} -marker_name {markers}
set count 0
foreach category [[ord::get_db_block] getMarkerCategories] {{
  if {{[$category getName] eq "{markers}"}} {{ incr count [$category getMarkerCount] }}
}}
puts "drc_markers = $count"
"""

# The derate is set again after the SDC so that the figure keeps its
# definition whatever the SDC holds.
TIMING_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {{![check_setup -verbose]}} {{ error "check_setup found unconstrained timing" }}

define_process_corner -ext_model_index 0 {corner}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
report_parasitic_annotation

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

POWER_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 {corner}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}

read_vcd -scope {scope} {vcd}
report_activity_annotation
report_power -digits 4
"""


def openroad(work, name, script, outputs):
    tcl = work / f"{name}.tcl"
    log = work / f"{name}.log"
    for path in outputs:
        path.unlink(missing_ok=True)
    tcl.write_text(script)
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)],
                                cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"openroad stopped in {tcl.name}, see {log}")
    return log.read_text()


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


# ------------------------------------------------------------------------------
# ORFS
# ------------------------------------------------------------------------------

def make(work, targets, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2", *targets]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=dict(os.environ, TMPDIR="/tmp"),
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"make {' '.join(targets) or 'all'} failed, see {log}")
    return log.read_text()


def settings(work, names):
    text = make(work, [f"print-{name}" for name in names], work / "settings.log")
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.+?)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"ORFS gave no value for {name}")
        values[name] = found[0]
    return values


# ------------------------------------------------------------------------------
# Activity and power
# ------------------------------------------------------------------------------

def compile_testbench(work, netlist, kit):
    binary = work / "power_tb.vvp"
    binary.unlink(missing_ok=True)
    libraries = [argument for model in CELL_MODELS for argument in ("-l", str(need(kit / model)))]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=",
               "-s", "power_tb", "-o", str(binary), str(need(TESTBENCH)), str(netlist), *libraries]
    log = work / "power_tb_build.log"
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"Icarus could not build the testbench, see {log}")
    return need(binary)


def simulate(work, binary, name, arguments, codes, evaluations):
    folder = work / f"sim_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    log = folder / "simulation.log"
    with open(log, "w") as out:
        result = subprocess.run(["vvp", "-n", str(binary), f"+seed={SEED}", *arguments],
                                cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the {name} simulation stopped, see {log}")
    simulation_summary(log.read_text(), codes, evaluations)
    return need(folder / "power_tb.vcd")


def power(work, name, odb, vcd, kit, rules, corner="tt"):
    liberty, extraction = POWER_CORNERS[corner]
    spef = work / f"sar_ctrl_{corner}_{name}.spef"
    log = openroad(work, f"power_{name}" + ("" if corner == "tt" else f"_{corner}"), POWER_SCRIPT.format(
        odb=odb, liberty=need(kit / liberty), sdc=need(SDC), corner=extraction,
        rules=need(rules / f"rules.openrcx.sky130A.{RC_RULES[extraction]}.calibre"), spef=spef,
        scope=VCD_SCOPE, vcd=vcd), [spef])
    activity_annotation(log)
    return power_split(log)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run(work):
    for folder in RUN_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    make(work, [], work / "flow.log")

    found = settings(work, ["RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(found["RESULTS_DIR"])
    odb = need(results / "6_final.odb")
    need(results / "6_final.gds")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    rules = kit / "sky130A" / "libs.tech" / "openlane"

    report = work / "route_drc.rpt"
    log = openroad(work, "route_drc", DRC_SCRIPT.format(odb=odb, report=report, markers=DRC_MARKERS),
                   [report])
    violations = route_violations(need(report).read_text(), log)

    slacks = {}
    for corner in CORNERS:
        liberty = found[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"expected one {corner} Liberty file, got {liberty}")
        spef = work / f"sar_ctrl_{corner}.spef"
        log = openroad(work, f"timing_{corner}", TIMING_SCRIPT.format(
            odb=odb, liberty=need(Path(liberty[0])), sdc=need(SDC), corner=corner,
            rules=need(rules / f"rules.openrcx.sky130A.{RC_RULES[corner]}.calibre"), spef=spef),
            [spef])
        slacks[corner] = worst_slack(log)

    binary = compile_testbench(work, need(results / "6_final.v"), kit)
    powers = {}
    for name, (arguments, codes, evaluations) in ACTIVITIES.items():
        vcd = simulate(work, binary, name, arguments, codes, evaluations)
        for corner in POWER_CORNERS:
            powers[name, corner] = power(work, name, odb, vcd, kit, rules, corner)
    return violations, slacks, powers


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        violations, slacks, powers = run(work)
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    conversion = powers["conversion", "tt"]
    idle = powers["idle", "tt"]
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")

    # Nets driven by the input ports, clk among them, are charged from outside
    # the block, so report_power leaves their switching out.
    print(f"Power at the tt Liberty with a nominal extraction, from the activity of a gate-level "
          f"Icarus simulation of 6_final.v with the kit's functional models: {CONVERSIONS} "
          f"back-to-back conversions at 1.2 MHz with start held high, and {IDLE_CYCLES} idle clock "
          f"cycles with start low after one conversion, comparator decisions drawn from seed {SEED}.")
    print(f"power_uw = {conversion['total'] * 1e6:.4f}")
    for part in ("internal", "switching", "clock"):
        print(f"power_{part}_uw = {conversion[part] * 1e6:.4f}")
    print(f"power_leakage_nw = {conversion['leakage'] * 1e9:.4f}")
    print(f"idle_power_nw = {idle['total'] * 1e9:.3f}")
    for part in ("internal", "switching", "leakage", "clock"):
        print(f"idle_{part}_nw = {idle[part] * 1e9:.3f}")

    # the same activities at the hot fast Liberty, for the macro's power at ff_hot
    print("Power at the ff_100C_1v95 Liberty with a fast extraction, same activities.")
    print(f"power_hot_uw = {powers['conversion', 'hot']['total'] * 1e6:.4f}")
    print(f"power_hot_leakage_nw = {powers['conversion', 'hot']['leakage'] * 1e9:.4f}")
    print(f"idle_power_hot_nw = {powers['idle', 'hot']['total'] * 1e9:.3f}")
    print(f"idle_hot_leakage_nw = {powers['idle', 'hot']['leakage'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
