#!/usr/bin/env python3
# ==============================================================================
# logic_tb.py   cocotb bench of sar_ctrl in Icarus
# ==============================================================================

import json
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT   = Path(__file__).resolve().parent.parent
LOGIC  = ROOT / "tests" / "logic"
RTL    = ROOT / "rtl" / "sar_ctrl.sv"
KIT    = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODELS = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]
MODULE = "sar_ctrl_tb"
TOP    = "sar_ctrl"
SEED   = 1

TESTS      = ("test_reset", "test_edge_inputs", "test_random_inputs", "test_single_request",
              "test_back_to_back_requests", "test_start_held_high", "test_start_during_conversion",
              "test_start_at_reset", "test_long_idle")
RESET_TEST = "test_reset"
RECORD_ENV = "LOGIC_TB_RECORD"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading the results
# ------------------------------------------------------------------------------

def read_results(path):
    """Outcome of each test case in cocotb's xUnit file: passed, failed or skipped."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} is garbled: {error}") from None

    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path} holds a test case without a name")
        if name in outcomes:
            raise BenchError(f"{path} holds {name} twice")
        if case.find("skipped") is not None:
            outcomes[name] = "skipped"
        elif case.find("failure") is not None or case.find("error") is not None:
            outcomes[name] = "failed"
        else:
            outcomes[name] = "passed"
    return outcomes


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so no test finished its checks")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if not isinstance(record, dict):
        raise BenchError(f"{path} does not hold one entry a test")
    return record


def count(entry, key, test):
    value = entry.get(key) if isinstance(entry, dict) else None
    # bool is an int in Python, and true is no count
    if type(value) is not int or value < 0:
        raise BenchError(f"{test}: {key} is {value!r}, not a count")
    return value


def require_tests(outcomes):
    if not outcomes:
        raise BenchError("no test ran")
    missing = [test for test in TESTS if test not in outcomes]
    extra = [test for test in outcomes if test not in TESTS]
    if missing or extra:
        raise BenchError(f"tests missing from the results: {missing}, unexpected: {extra}")
    skipped = [test for test in TESTS if outcomes[test] == "skipped"]
    if skipped:
        raise BenchError(f"tests skipped: {skipped}")


def tally(outcomes, record):
    """Failed checks over every test, and the reset test's unknown output bits."""
    require_tests(outcomes)
    failures = 0
    for test in TESTS:
        if test not in record:
            raise BenchError(f"{test} {outcomes[test]} without recording its checks, so it crashed")
        entry = record[test]
        checks = count(entry, "checks", test)
        failed = count(entry, "failures", test)
        if checks == 0:
            raise BenchError(f"{test} made no check")
        if failed > checks:
            raise BenchError(f"{test} records {failed} failures in {checks} checks")

        # a test that fails with no failed check stopped on an error of its own
        if outcomes[test] == "failed" and failed == 0:
            raise BenchError(f"{test} failed without a failed check, so it crashed")
        if outcomes[test] == "passed" and failed > 0:
            raise BenchError(f"{test} passed with {failed} failed checks recorded")
        failures += failed

    unknown = count(record[RESET_TEST], "unknown_bits", RESET_TEST)
    return failures, unknown


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(folder):
    """Builds sar_ctrl in Icarus and runs the cocotb tests, leaving their files in folder."""
    from cocotb_tools.runner import get_runner

    results = folder / "results.xml"
    record = folder / "logic_checks.json"
    for stale in (results, record):
        stale.unlink(missing_ok=True)

    # the runner hands sys.path and the environment to the simulator's Python
    sys.path.insert(0, str(LOGIC))
    os.environ[RECORD_ENV] = str(record)

    missing = [str(path) for path in MODELS if not path.is_file()]
    if missing:
        raise BenchError(f"kit cell models missing: {missing}")

    # The kit models are libraries (-l), so Icarus elaborates only the clock
    # gate. The RTL inherits their `timescale 1ns/1ps, which -Wall would note.
    libraries = [argument for path in MODELS for argument in ("-l", str(path))]
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     always=True, timescale=("1ns", "1ps"), defines={"FUNCTIONAL": "", "UNIT_DELAY": ""},
                     build_args=["-Wall", "-Wno-timescale", *libraries], log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus build failed ({error}); see {folder / 'build.log'}") from None
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, test_dir=folder,
                    results_xml=str(results), seed=SEED, log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"simulation failed ({error}); see {folder / 'sim.log'}") from None
    return results, record


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb")
    folder.mkdir(parents=True, exist_ok=True)

    results, record_path = simulate(folder)
    outcomes = read_results(results)
    require_tests(outcomes)
    record = read_record(record_path)
    failures, unknown = tally(outcomes, record)

    for test in TESTS:
        entry = record[test]
        print(f"logic_tb: {test} {outcomes[test]}, {entry['checks']} checks, "
              f"{entry['failures']} failed", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic_tb: {error}", file=sys.stderr)
        sys.exit(1)
