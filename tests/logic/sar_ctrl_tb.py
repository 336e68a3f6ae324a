# ==============================================================================
# sar_ctrl_tb.py   Self-checking cocotb testbench of sar_ctrl
# ==============================================================================

import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import sar_model as model

# 1.2 MHz rounded to an even picosecond count, so both clock halves are equal
# and every controller edge falls on a whole number of half periods
PERIOD_PS    = 833_334
HALF_PS      = PERIOD_PS // 2
QUARTER_PS   = HALF_PS // 2
CMP_DELAY_PS = 3_000
RELEASE_PS   = 1

SEED          = 1
RANDOM_INPUTS = 200
REPORTED      = 20
RECORD_ENV    = "LOGIC_TB_RECORD"

OUTPUTS = {"smp": 1, "smpt": 1, "ckc": 1, "dp": 10, "dn": 10, "data": 10, "valid": 1}
WORDS   = ("dp", "dn", "data")
RESET   = {"smp": 1, "smpt": 1, "ckc": 0, "valid": 0,
           "dp": model.RESET_WORD, "dn": model.dn_for(model.RESET_WORD), "data": 0}


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def edge_positions():
    """Code-scale positions at both ends and a quarter LSB either side of each bit boundary."""
    thresholds = sorted({2 ** bit for bit in range(model.BITS)}
                        | {2 ** model.BITS - 2 ** bit for bit in range(model.BITS)})
    positions = [0.5, 1023.5, -51.2, 1075.2]
    for threshold in thresholds:
        positions += [threshold - 0.25, threshold + 0.25]
    return positions


def random_positions():
    generator = random.Random(SEED)
    return [generator.uniform(0, 2 ** model.BITS) for _ in range(RANDOM_INPUTS)]


# ------------------------------------------------------------------------------
# Signal access
# ------------------------------------------------------------------------------

def text_of(dut, name):
    return str(getattr(dut, name).value)


def value_of(dut, name):
    """Integer value of an output, or None while any bit is x or z."""
    text = text_of(dut, name)
    if set(text) <= {"0", "1"}:
        return int(text, 2)
    return None


def unknown_bits(name, text):
    width = len(text)
    return {f"{name}[{width - 1 - index}]" if width > 1 else name
            for index, level in enumerate(text) if level not in "01"}


def now_ps():
    return round(get_sim_time("ps"))


async def wait_until(moment_ps):
    delay = moment_ps - now_ps()
    if delay <= 0:
        raise RuntimeError(f"sample time {moment_ps} ps is already past")
    await Timer(delay, "ps")


# ------------------------------------------------------------------------------
# Check tally
# ------------------------------------------------------------------------------

class Checks:
    def __init__(self, dut, name):
        self.log = dut._log
        self.name = name
        self.count = 0
        self.failures = 0
        self.unknown = set()

    def check(self, passed, message):
        self.count += 1
        if not passed:
            self.failures += 1
            if self.failures <= REPORTED:
                self.log.error(message)
        return passed

    def finish(self, with_reset=False):
        """Writes this test's counts to the record file, then fails the test on any failed check."""
        path = Path(os.environ.get(RECORD_ENV, "logic_checks.json"))
        records = json.loads(path.read_text()) if path.exists() else {}
        entry = {"checks": self.count, "failures": self.failures}
        if with_reset:
            entry["unknown_bits"] = len(self.unknown)
            entry["unknown_names"] = sorted(self.unknown)
        records[self.name] = entry
        path.write_text(json.dumps(records, indent=2) + "\n")
        self.log.info(f"{self.count} checks, {self.failures} failed")
        assert self.failures == 0, f"{self.failures} of {self.count} checks failed"


# ------------------------------------------------------------------------------
# Comparator and output log
# ------------------------------------------------------------------------------

class Comparator:
    """Samples vin as SMPT falls and decides CMP_DELAY_PS after CKC rises.

    CMP is left alone while CKC is low, as the comparator's own latch holds it.
    """

    def __init__(self, dut):
        self.dut = dut
        self.vin = 0.0
        self.sampled = 0.0
        dut.cmp.value = 0
        cocotb.start_soon(self.sample())
        cocotb.start_soon(self.decide())

    async def sample(self):
        while True:
            await FallingEdge(self.dut.smpt)
            self.sampled = self.vin

    async def decide(self):
        while True:
            await RisingEdge(self.dut.ckc)
            await Timer(CMP_DELAY_PS, "ps")
            dp = value_of(self.dut, "dp")
            dn = value_of(self.dut, "dn")
            decision = dp is not None and dn is not None and model.comparator(self.sampled, dp, dn)
            self.dut.cmp.value = int(decision)


class OutputLog:
    """Every change of every output, as (time in ps, name, bits)."""

    def __init__(self, dut):
        self.events = []
        for name in OUTPUTS:
            cocotb.start_soon(self.watch(getattr(dut, name), name))

    async def watch(self, handle, name):
        while True:
            await handle.value_change
            self.events.append((now_ps(), name, str(handle.value)))

    def take(self, start, stop):
        """Events from start up to stop, forgetting those before stop."""
        found = [event for event in self.events if start <= event[0] < stop]
        self.events = [event for event in self.events if event[0] >= stop]
        return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, checks):
        self.dut = dut
        self.checks = checks
        self.scan_unknown = False
        self.pending_decision = None
        dut.rst_n.value = 0
        self.comparator = Comparator(dut)
        self.log = OutputLog(dut)
        Clock(dut.clk, PERIOD_PS, "ps").start(start_high=False)

    def check_reset_values(self, when):
        for name, expected in RESET.items():
            found = value_of(self.dut, name)
            self.checks.check(found == expected,
                              f"{when}: {name} is {text_of(self.dut, name)}, reset value {expected:b}")

    def scan(self, when):
        for name in OUTPUTS:
            found = unknown_bits(name, text_of(self.dut, name))
            self.checks.unknown |= found
            self.checks.check(not found, f"{when}: {', '.join(sorted(found))} unknown")

    async def release_reset(self):
        """Releases rst_n in the middle of a clock-low phase and returns at the next rising edge."""
        await FallingEdge(self.dut.clk)
        await Timer(QUARTER_PS, "ps")
        self.check_reset_values("during reset")
        self.dut.rst_n.value = 1
        await Timer(RELEASE_PS, "ps")
        if self.scan_unknown:
            self.scan("just after reset release")
        self.check_reset_values("just after reset release")
        self.log.take(0, now_ps())
        self.pending_decision = None
        await RisingEdge(self.dut.clk)

    async def start(self, cycles=2):
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
        await self.release_reset()

    # ---- one conversion, half cycle by half cycle ---------------------------

    async def run(self, conversion, label, before, cycles=model.CYCLES):
        """Checks a conversion from its 0T, the rising edge that the caller has just awaited."""
        start = now_ps()
        self.comparator.vin = conversion.vin
        steps = list(conversion.expected())[: 2 * cycles]

        for index, step in enumerate(steps):
            await wait_until(start + index * HALF_PS + QUARTER_PS)
            self.check_step(conversion, step, f"{label} cycle {step.cycle}.{5 * step.half}")

        await RisingEdge(self.dut.clk)
        events = self.log.take(start, start + len(steps) * HALF_PS)
        if self.scan_unknown:
            for moment, name, bits in events:
                found = unknown_bits(name, bits)
                self.checks.unknown |= found
                self.checks.check(not found, f"{label}: {name} went to {bits} at {moment - start} ps")
        self.check_edges(conversion, label, before, start, events, len(steps))

    def check_step(self, conversion, step, where):
        dut, check = self.dut, self.checks.check
        if self.scan_unknown:
            self.scan(where)

        for name in model.PHASES:
            found = value_of(dut, name)
            check(found == step.levels[name],
                  f"{where}: {name} is {text_of(dut, name)}, model {int(step.levels[name])}")
        check(value_of(dut, "dp") == step.dp,
              f"{where}: dp is {text_of(dut, 'dp')}, model trial word {step.dp:010b}")
        check(value_of(dut, "dn") == step.dn,
              f"{where}: dn is {text_of(dut, 'dn')}, model {step.dn:010b}")
        held = "valid high, previous code" if step.levels["valid"] else "model keeps"
        check(value_of(dut, "data") == step.data,
              f"{where}: data is {text_of(dut, 'data')}, {held} {step.data:010b}")

        # design review R2: a high CMP keeps the trial bit, a low one clears it
        cmp = value_of(dut, "cmp")
        if self.pending_decision is not None and step.half == 0:
            bit, decided, name = self.pending_decision
            found = value_of(dut, name)
            kept = found is not None and bool(found & bit)
            check(found is not None and kept == decided,
                  f"{where}: CMP was {int(decided)} but {name} bit {bit.bit_length() - 1} is {text_of(dut, name)}")
            self.pending_decision = None
        if step.levels["ckc"] and cmp is not None:
            name = "data" if step.cycle == model.LAST_CYCLE else "dp"
            self.pending_decision = (conversion.tested_bit(step.cycle), bool(cmp), name)

    def check_edges(self, conversion, label, before, start, events, halves):
        expected = [edge for edge in conversion.edges(before) if edge[0] < halves]
        for name in model.PHASES:
            wanted = [(index * HALF_PS, level) for index, phase, level in expected if phase == name]
            found = [(moment - start, bits == "1") for moment, phase, bits in events if phase == name]
            self.checks.check(found == wanted,
                              f"{label}: {name} edges at {self.describe(found)}, "
                              f"model {self.describe(wanted)} (in T from 0T)")
        for name in WORDS:
            off_edge = [moment - start for moment, word, _ in events
                        if word == name and (moment - start) % PERIOD_PS]
            self.checks.check(not off_edge, f"{label}: {name} changes off a rising clock edge, "
                                            f"at {[offset / PERIOD_PS for offset in off_edge]} T")

    @staticmethod
    def describe(edges):
        return [(round(offset / PERIOD_PS, 3), "rise" if level else "fall") for offset, level in edges]

    # ---- a run of conversions -----------------------------------------------

    async def convert(self, positions, name):
        """Converts each position from reset, then checks the last result in the data cycle.

        Returns at 1T of the conversion that follows.
        """
        before = model.phases(0, 0, False)
        previous = None
        for index, position in enumerate(positions):
            vin = model.input_for(position)
            conversion = previous.following(vin) if previous else model.Conversion(vin)
            self.checks.check(conversion.code == model.ideal_code(vin),
                              f"model code {conversion.code} at position {position}, "
                              f"ideal {model.ideal_code(vin)}")
            await self.run(conversion, f"{name} {index} (code {conversion.code})", before)
            before = conversion.final_levels()
            previous = conversion
        result = previous.following(0.0)
        await self.run(result, f"{name} result of {len(positions) - 1}", before, cycles=1)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# The tests share one simulation, so the reset test runs first, while every
# register still holds its power-up x.
@cocotb.test()
async def test_reset(dut):
    """Reset from power-up and again in the middle of a conversion, outputs scanned for x and z."""
    checks = Checks(dut, "test_reset")
    bench = Bench(dut, checks)
    bench.scan_unknown = True

    # power-up reset, then two conversions
    await bench.start()
    await bench.convert([715.5, 308.5], "after power-up reset")

    # reset in cycle 6 of the next conversion, so the outputs leave mid-sequence values
    await Timer(5 * PERIOD_PS + QUARTER_PS, "ps")
    dut.rst_n.value = 0
    await Timer(RELEASE_PS, "ps")
    bench.check_reset_values("just after reset in cycle 6")
    await RisingEdge(dut.clk)
    await bench.release_reset()
    await bench.convert([600.5], "after reset in cycle 6")

    checks.finish(with_reset=True)


@cocotb.test()
async def test_edge_inputs(dut):
    """Codes 0 and 1023, over-range inputs, and a quarter LSB either side of each bit boundary."""
    checks = Checks(dut, "test_edge_inputs")
    bench = Bench(dut, checks)
    await bench.start()
    await bench.convert(edge_positions(), "edge")
    checks.finish()


@cocotb.test()
async def test_random_inputs(dut):
    """Seeded uniform inputs over the full scale."""
    checks = Checks(dut, "test_random_inputs")
    bench = Bench(dut, checks)
    await bench.start()
    positions = random_positions()
    checks.check(len(positions) == RANDOM_INPUTS, f"{len(positions)} random inputs")
    await bench.convert(positions, "random")
    checks.finish()
