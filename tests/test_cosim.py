# ==============================================================================
# test_cosim.py   sar_ctrl in Icarus and in ngspice d_cosim
# ==============================================================================

import os
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

ROOT     = Path(__file__).resolve().parents[1]
LIBRARY  = ROOT / "build" / "cosim" / "sar_cosim.so"
DECK     = ROOT / "tests" / "cases" / "cosim_ctrl.cir"
RTL      = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "rtl" / "sar_cosim.sv"]
KIT      = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODELS   = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]

PERIOD    = 1 / 1.2e6
START     = 1.001e-6       # first rising clock edge at 0.9 V, start of cycle 0
STOP      = 36e-6          # the deck's .tran stop time
THRESHOLD = 0.9
LAG_MAX   = 5e-9           # bridge and model delays, clock edge to output edge
CMP_LAG   = 20e-9          # comparator stand-in answers after CKC rises
CODES     = (715, 308, 563)  # 1011001011, its complement so every data bit moves, 1000110011
STARTS    = (0, 12, 28)      # cycle 0 of each conversion in T from START, the deck's start source
IDLE      = (25.25, 28)      # idle after the second conversion's data cycle, in T from START
FIRST_DP  = 0b10_0000_0000

OUTPUTS = (["smp", "smpt", "ckc"]
           + [f"dp{bit}" for bit in range(9, -1, -1)]
           + [f"dn{bit}" for bit in range(9, -1, -1)]
           + [f"data{bit}" for bit in range(9, -1, -1)]
           + ["valid"])


# ------------------------------------------------------------------------------
# Expected behaviour
# ------------------------------------------------------------------------------

def conversion_start(index):
    return START + STARTS[index] * PERIOD


def trial_dp(code, decisions):
    """dp[9:0] after the given number of decisions on a conversion to code."""
    if decisions == 0:
        return FIRST_DP
    kept = code >> (10 - decisions)
    if decisions < 9:
        trial = (kept << (9 - decisions)) | (1 << (8 - decisions))
        return trial << 1
    return (kept << 1) | 1


def dn_for(dp):
    return ((~dp >> 1) & 0x1FF) << 1 | 1


def expected_edges():
    """Section-3 edges of smp, smpt, ckc and valid in cycle units from START."""
    edges = {"smp": [], "smpt": [], "ckc": [], "valid": []}
    for base in STARTS:
        edges["smpt"].append((base + 1.5, "fall"))
        edges["smp"].append((base + 2, "fall"))
        for cycle in range(2, 12):
            edges["ckc"].append((base + cycle + 0.5, "rise"))
            edges["ckc"].append((base + cycle + 1, "fall"))
        edges["smp"].append((base + 12, "rise"))
        edges["smpt"].append((base + 12, "rise"))
        edges["valid"].append((base + 12, "rise"))
        edges["valid"].append((base + 13, "fall"))
    last = (STOP - START) / PERIOD - 0.1
    return {name: sorted(edge for edge in found if edge[0] < last)
            for name, found in edges.items()}


def write_pattern(path):
    lines = ["* time cmp", "0 0s"]
    for index, code in enumerate(CODES):
        for decision in range(1, 11):
            bit = (code >> (10 - decision)) & 1
            when = conversion_start(index) + (decision + 1.5) * PERIOD + CMP_LAG
            lines.append(f"{when:.9e} {bit}s")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Waveform access
# ------------------------------------------------------------------------------

class Waves:
    def __init__(self, path):
        header = path.read_text().splitlines()[0].split()
        self.columns = {name: index for index, name in enumerate(header)}
        missing = [name for name in OUTPUTS if f"v({name})" not in self.columns]
        if header[:1] != ["time"] or missing:
            raise AssertionError(f"waveform header garbled, missing {missing}")
        self.data = np.loadtxt(path, skiprows=1, ndmin=2)
        if self.data.shape[1] != len(header) or len(self.data) < 100:
            raise AssertionError(f"waveform table has shape {self.data.shape}")
        self.time = self.data[:, 0]

    def voltage(self, name):
        return self.data[:, self.columns[f"v({name})"]]

    def bit(self, name, when):
        return int(np.interp(when, self.time, self.voltage(name)) > THRESHOLD)

    def word(self, prefix, when):
        return sum(self.bit(f"{prefix}{bit}", when) << bit for bit in range(10))

    def edges(self, name, after=0.1e-6):
        level = self.voltage(name) - THRESHOLD
        found = []
        for index in np.nonzero(np.diff(np.signbit(level).astype(np.int8)))[0]:
            before, past = level[index], level[index + 1]
            when = self.time[index] + (self.time[index + 1] - self.time[index]) \
                * before / (before - past)
            if when > after:
                found.append((when, "rise" if past > 0 else "fall"))
        return found


# ------------------------------------------------------------------------------
# Icarus compile
# ------------------------------------------------------------------------------

def test_icarus_compiles(tmp_path):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog not found")
    missing = [str(path) for path in MODELS if not path.is_file()]
    assert not missing, f"kit models missing: {missing}"

    # The sources take the kit models' `timescale 1ns/1ps on purpose, so
    # Icarus's note that they inherit it is off.
    result = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=",
         "-o", str(tmp_path / "sar.vvp"), *(f"-l{path}" for path in MODELS), *map(str, RTL)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stderr


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: run make cosim first")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found")

    folder = tmp_path_factory.mktemp("cosim")
    shutil.copy(DECK, folder / DECK.name)
    (folder / "sar_cosim.so").symlink_to(LIBRARY)
    write_pattern(folder / "cmp_pattern.txt")

    # a user's own .spiceinit must not reach the run
    environment = dict(os.environ, HOME=str(folder))
    began = time.monotonic()
    result = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    elapsed = time.monotonic() - began
    print(f"cosim_ctrl.cir: {elapsed:.2f} s wall in ngspice")

    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    for complaint in ("mismatched XSPICE/co-simulator", "Cannot open",
                      "failed to load", "impossible delay", "Error"):
        assert complaint not in log, f"ngspice reported '{complaint}':\n{log[-3000:]}"
    wave_file = folder / "cosim_wave.txt"
    assert wave_file.is_file(), log[-3000:]
    return Waves(wave_file)


def test_reset_state(waves):
    when = START - 0.25 * PERIOD
    assert (waves.bit("smp", when), waves.bit("smpt", when)) == (1, 1)
    assert (waves.bit("ckc", when), waves.bit("valid", when)) == (0, 0)
    assert waves.word("data", when) == 0
    assert waves.word("dp", when) == FIRST_DP
    assert waves.word("dn", when) == dn_for(FIRST_DP)


@pytest.mark.parametrize("name", ["smp", "smpt", "ckc", "valid"])
def test_phase_edges(waves, name):
    expected = expected_edges()[name]
    found = waves.edges(name)
    assert [sense for _, sense in found] == [sense for _, sense in expected], \
        f"{name} edges {[(round((t - START) / PERIOD, 3), s) for t, s in found]}"
    for (when, _), (cycles, _) in zip(found, expected):
        lag = when - (START + cycles * PERIOD)
        assert 0 <= lag <= LAG_MAX, f"{name} edge at {cycles} T lags {lag * 1e9:.2f} ns"


@pytest.mark.parametrize("index", range(len(CODES)))
def test_trial_words(waves, index):
    code = CODES[index]
    start = conversion_start(index)
    for cycle in range(1, 12):
        decisions = max(cycle - 2, 0)
        when = start + (cycle + 0.25) * PERIOD
        dp = trial_dp(code, decisions)
        assert waves.word("dp", when) == dp, \
            f"code {code} cycle {cycle}: dp {waves.word('dp', when):010b}, expected {dp:010b}"
        assert waves.word("dn", when) == dn_for(dp), \
            f"code {code} cycle {cycle}: dn {waves.word('dn', when):010b}"


@pytest.mark.parametrize("index", range(1, len(CODES)))
def test_dac_word_held_in_cycle_zero(waves, index):
    when = conversion_start(index) + 0.25 * PERIOD
    assert waves.word("dp", when) == trial_dp(CODES[index - 1], 9)


@pytest.mark.parametrize("index", range(len(CODES)))
def test_result(waves, index):
    code = CODES[index]
    end = conversion_start(index) + 12 * PERIOD
    assert waves.word("data", end - 0.25 * PERIOD) == (CODES[index - 1] if index else 0)
    assert waves.bit("valid", end + 0.25 * PERIOD) == 1
    assert waves.word("data", end + 0.25 * PERIOD) == code, \
        f"data {waves.word('data', end + 0.25 * PERIOD):010b}, expected {code:010b}"
    assert waves.word("data", end + 1.25 * PERIOD) == code


# ------------------------------------------------------------------------------
# Idle between requests
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [np.arange(IDLE[0], IDLE[1], 0.25),
                                    np.arange(STARTS[2] + 13.25, (STOP - START) / PERIOD - 0.1, 0.25)],
                         ids=["before request", "after request"])
def test_idle_parks_core(waves, cycles):
    finished = max(index for index, base in enumerate(STARTS) if base + 12 <= cycles[0])
    for when in START + cycles * PERIOD:
        where = f"{(when - START) / PERIOD:.2f} T"
        assert (waves.bit("smp", when), waves.bit("smpt", when)) == (1, 1), where
        assert (waves.bit("ckc", when), waves.bit("valid", when)) == (0, 0), where
        assert waves.word("dp", when) == trial_dp(CODES[finished], 9), where
        assert waves.word("dn", when) == dn_for(trial_dp(CODES[finished], 9)), where
        assert waves.word("data", when) == CODES[finished], where


def test_words_still_while_idle(waves):
    """No dp, dn or data bit moves from the second result to the third conversion's cycle 1."""
    window = (START + (STARTS[1] + 12) * PERIOD + LAG_MAX, START + (STARTS[2] + 1) * PERIOD)
    for name in OUTPUTS[3:-1]:
        moved = [when for when, _ in waves.edges(name) if window[0] < when < window[1]]
        assert not moved, f"{name} moved at {[round((when - START) / PERIOD, 3) for when in moved]} T"
