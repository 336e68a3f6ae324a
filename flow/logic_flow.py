#!/usr/bin/env python3
# ==============================================================================
# logic_flow.py   sar_ctrl through ORFS, routed DRC and slack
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
RC_RULES    = {"slow": "max", "fast": "min"}    # sky130A's calibre-fitted OpenRCX rules
DRC_MARKERS = "final_check"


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
# Flow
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


def run(work):
    for folder in RUN_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    make(work, [], work / "flow.log")

    found = settings(work, ["RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(found["RESULTS_DIR"])
    odb = need(results / "6_final.odb")
    need(results / "6_final.gds")
    rules = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "openlane"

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
    return violations, slacks


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        violations, slacks = run(work)
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
