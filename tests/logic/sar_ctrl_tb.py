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
EARLY_PS     = 1_000                 # start changes after a rising edge, as from a flop
LATE_PS      = HALF_PS + QUARTER_PS // 2   # or in the clock-low phase before the next

SEED          = 1
RANDOM_INPUTS = 200
REPORTED      = 20
RECORD_ENV    = "LOGIC_TB_RECORD"

OUTPUTS = {"smp": 1, "smpt": 1, "ckc": 1, "dp": 10, "dn": 10, "data": 10, "valid": 1}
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
    def __init__(self, dut, checks, start=1):
        self.dut = dut
        self.checks = checks
        self.scan_unknown = False
        self.pending_decision = None
        dut.rst_n.value = 0
        dut.start.value = start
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

    async def release_reset(self, start=None):
        """Releases rst_n in the middle of a clock-low phase and returns at the next rising edge.

        start, if given, is set together with rst_n.
        """
        await FallingEdge(self.dut.clk)
        await Timer(QUARTER_PS, "ps")
        self.check_reset_values("during reset")
        self.dut.rst_n.value = 1
        if start is not None:
            self.dut.start.value = start
        await Timer(RELEASE_PS, "ps")
        if self.scan_unknown:
            self.scan("just after reset release")
        self.check_reset_values("just after reset release")
        self.log.take(0, now_ps())
        self.pending_decision = None
        await RisingEdge(self.dut.clk)

    async def reset(self, start=None, during=None, cycles=2):
        """Holds reset over a number of rising edges, then releases it as above.

        during, if given, is start's level while reset is held.
        """
        self.dut.rst_n.value = 0
        if during is not None:
            self.dut.start.value = during
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
        await self.release_reset(start)

    # ---- start at each rising edge ----------------------------------------

    async def drive_start(self, requests, delay):
        """Sets start for each following rising edge, delay after the one before."""
        for level in requests:
            await Timer(delay, "ps")
            self.dut.start.value = level
            await RisingEdge(self.dut.clk)

    # ---- one conversion or idle spell, half cycle by half cycle -------------

    async def run(self, segment, label, before):
        """Checks a segment from its first rising edge, which the caller has just awaited."""
        start = now_ps()
        if isinstance(segment, model.Conversion):
            self.comparator.vin = segment.vin
        steps = list(segment.expected())

        for index, step in enumerate(steps):
            await wait_until(start + index * HALF_PS + QUARTER_PS)
            self.check_step(segment, step, f"{label} cycle {step.cycle}.{5 * step.half}")

        await RisingEdge(self.dut.clk)
        events = self.log.take(start, start + len(steps) * HALF_PS)
        if self.scan_unknown:
            for moment, name, bits in events:
                found = unknown_bits(name, bits)
                self.checks.unknown |= found
                self.checks.check(not found, f"{label}: {name} went to {bits} at {moment - start} ps")
        self.check_changes(segment, label, before, start, events)

    def check_step(self, segment, step, where):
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
            self.pending_decision = (segment.tested_bit(step.cycle), bool(cmp), name)

    def check_changes(self, segment, label, before, start, events):
        """Every change of every output at the model's half cycle and to its value."""
        expected = segment.changes(before)
        for name in model.PHASES + model.WORDS:
            wanted = [(index * HALF_PS, value) for index, output, value in expected if output == name]
            found = [(moment - start, self.level(name, bits)) for moment, output, bits in events if output == name]
            self.checks.check(found == wanted,
                              f"{label}: {name} changes at {self.describe(found)}, "
                              f"model {self.describe(wanted)} (in T from 0T)")

    @staticmethod
    def level(name, bits):
        if set(bits) - {"0", "1"}:
            return bits
        return int(bits, 2) if name in model.WORDS else bits == "1"

    @staticmethod
    def describe(changes):
        return [(round(offset / PERIOD_PS, 3), value) for offset, value in changes]

    # ---- a run of conversions and idle spells -------------------------------

    async def follow(self, requests, positions, name, delay=EARLY_PS):
        """Checks every half cycle from the first edge after reset release, for start at each edge.

        Start at that first edge is the caller's. Returns at the edge after the last.
        """
        segments = model.sequence(requests, positions)
        driver = cocotb.start_soon(self.drive_start(requests[1:], delay))
        before = model.reset_step()
        conversions = 0
        for segment in segments:
            if isinstance(segment, model.Conversion):
                self.checks.check(segment.code == model.ideal_code(segment.vin),
                                  f"model code {segment.code} at vin {segment.vin}, "
                                  f"ideal {model.ideal_code(segment.vin)}")
                label = f"{name} {conversions} (code {segment.code})"
                conversions += 1
            else:
                label = f"{name} idle after {conversions}"
            await self.run(segment, label, before)
            before = segment.last_step()
        driver.cancel()

    async def convert(self, positions, name):
        """Converts each position back to back with start held high, then checks the last result.

        Returns at 1T of the conversion that follows, whose input is half an LSB above mid-scale.
        """
        requests = [1] * (model.CYCLES * len(positions) + 1)
        await self.follow(requests, [*positions, 512.5], name)


def requested(*spells):
    """Start at successive edges from (level, edges) pairs."""
    return [level for level, edges in spells for _ in range(edges)]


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

    # power-up reset, then two conversions and cycles 0 to 5 of a third
    await bench.reset()
    await bench.follow([1] * (2 * model.CYCLES + 6), [715.5, 308.5, 512.5], "after power-up reset")

    # reset in cycle 6, so the outputs leave mid-sequence values
    await Timer(QUARTER_PS, "ps")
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
    await bench.reset()
    await bench.convert(edge_positions(), "edge")
    checks.finish()


@cocotb.test()
async def test_random_inputs(dut):
    """Seeded uniform inputs over the full scale."""
    checks = Checks(dut, "test_random_inputs")
    bench = Bench(dut, checks)
    await bench.reset()
    positions = random_positions()
    checks.check(len(positions) == RANDOM_INPUTS, f"{len(positions)} random inputs")
    await bench.convert(positions, "random")
    checks.finish()


@cocotb.test()
async def test_single_request(dut):
    """Start high for one edge at a time, with one to five idle cycles between the conversions."""
    checks = Checks(dut, "test_single_request")
    bench = Bench(dut, checks, start=0)
    await bench.reset()
    requests = requested((0, 3))
    for gap in (5, 1, 2):
        requests += requested((1, 1), (0, model.CYCLES - 1), (0, gap))
    await bench.follow(requests, [100.5, 900.5, 511.5], "single")
    checks.finish()


@cocotb.test()
async def test_back_to_back_requests(dut):
    """Start high only at the edge that ends each conversion, early and late in the cycle before."""
    checks = Checks(dut, "test_back_to_back_requests")
    bench = Bench(dut, checks, start=0)
    for delay in (EARLY_PS, LATE_PS):
        await bench.reset()
        requests = requested((0, 2), (1, 1), (0, model.CYCLES - 1), (1, 1), (0, model.CYCLES - 1),
                             (1, 1), (0, model.CYCLES - 1), (0, 3))
        await bench.follow(requests, [1000.5, 3.5, 640.5], f"back to back, start at {delay} ps", delay)
    checks.finish()


@cocotb.test()
async def test_start_held_high(dut):
    """Start raised while idle and held over three conversions, then dropped in the fourth."""
    checks = Checks(dut, "test_start_held_high")
    bench = Bench(dut, checks, start=0)
    await bench.reset()
    requests = requested((0, 4), (1, 3 * model.CYCLES + 5), (0, model.CYCLES - 5), (0, 3))
    await bench.follow(requests, [255.5, 256.5, 767.5, 768.5], "held")
    checks.finish()


@cocotb.test()
async def test_start_during_conversion(dut):
    """Start raised at an edge of cycles 1 to 11 is ignored until the conversion ends."""
    checks = Checks(dut, "test_start_during_conversion")
    bench = Bench(dut, checks, start=0)
    await bench.reset()
    requests, positions = requested((0, 2)), []
    for edge in range(1, model.CYCLES):
        # a pulse at that edge, then the conversion ends into idle
        requests += requested((1, 1), (0, edge - 1), (1, 1), (0, model.CYCLES - edge - 1), (0, 2))
        # raised at that edge and held, so the next conversion follows back to back
        requests += requested((1, 1), (0, edge - 1), (1, model.CYCLES - edge + 1), (0, model.CYCLES - 1), (0, 2))
        positions += [64 * edge + 0.5, 1000.5 - 64 * edge, 512.5]
    await bench.follow(requests, positions, "during", LATE_PS)
    checks.finish()


@cocotb.test()
async def test_start_at_reset(dut):
    """Start held through reset, raised with its release, and raised one and two edges after it."""
    checks = Checks(dut, "test_start_at_reset")
    bench = Bench(dut, checks)
    cases = (
        ("held through reset", 1, 1, requested((1, 1), (0, model.CYCLES + 2))),
        ("raised with release", 0, 1, requested((1, 1), (0, model.CYCLES + 2))),
        ("dropped with release", 1, 0, requested((0, 3))),
        ("raised after the first edge", 0, 0, requested((0, 1), (1, 1), (0, model.CYCLES + 2))),
        ("raised after the second edge", 1, 0, requested((0, 2), (1, 1), (0, model.CYCLES + 2))),
    )
    for index, (name, during, release, requests) in enumerate(cases):
        await bench.reset(start=release, during=during)
        positions = [200.5 + 150 * index] if 1 in requests else []
        await bench.follow(requests, positions, f"start {name}")
    checks.finish()


@cocotb.test()
async def test_long_idle(dut):
    """A conversion after 600 idle cycles, then another after 300 more."""
    checks = Checks(dut, "test_long_idle")
    bench = Bench(dut, checks, start=0)
    await bench.reset()
    requests = requested((0, 600), (1, 1), (0, model.CYCLES - 1), (0, 300), (1, 1), (0, model.CYCLES - 1), (0, 2))
    await bench.follow(requests, [334.5, 689.5], "long idle", LATE_PS)
    checks.finish()
