# ==============================================================================
# test_comp_benches.py   Comparator bench measurements on behavioural stand-ins
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from standin_decks import run_standin

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23

STANDIN = {"standin_ta": "3n", "standin_tb": "1n", "standin_or": 0, "standin_vos": 0,
           "standin_ipos": "30n", "standin_ineg": "70n", "standin_drift": 0}


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def run_bench(bench, case, tmp_path, **changes):
    """Run benches/BENCH.sp at 1.8 V with a stand-in comparator; return (figures, log)."""
    _, figures, log = run_standin(bench, CASES / case, STANDIN | changes, tmp_path, "a stand-in comparator")
    return figures, log


def failed(log):
    return re.search(r"(?mi)^\s*error\b|failed!", log) is not None


# ------------------------------------------------------------------------------
# comp_delay
# ------------------------------------------------------------------------------

def test_delay_takes_the_slower_rising_edge(tmp_path):
    figures, log = run_bench("comp_delay", "comp_standin.spice", tmp_path)
    assert figures["t_clk_q_pos_ns"] == pytest.approx(3.0, abs=0.1)
    assert figures["t_clk_q_neg_ns"] == pytest.approx(1.0, abs=0.1)
    assert figures["t_clk_q_ns"] == figures["t_clk_q_pos_ns"]
    assert figures["t_edge_pos_ns"] == pytest.approx(251, abs=0.1)


def test_delay_takes_the_slower_falling_edge(tmp_path):
    figures, log = run_bench("comp_delay", "comp_standin.spice", tmp_path, standin_or=1)
    assert figures["t_clk_q_pos_ns"] == pytest.approx(1.0, abs=0.1)
    assert figures["t_clk_q_neg_ns"] == pytest.approx(3.0, abs=0.1)
    assert figures["t_clk_q_ns"] == figures["t_clk_q_neg_ns"]


def test_delay_fails_when_q_never_moves(tmp_path):
    figures, log = run_bench("comp_delay", "comp_standin.spice", tmp_path,
                             standin_ta="1u", standin_tb="1u")
    assert failed(log)
    assert "t_clk_q_ns" not in figures


# ------------------------------------------------------------------------------
# comp_hold
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("positive, negative", [(30, 70), (70, 30)])
def test_hold_takes_the_larger_polarity(tmp_path, positive, negative):
    figures, log = run_bench("comp_hold", "comp_standin.spice", tmp_path,
                             standin_ipos=f"{positive}n", standin_ineg=f"{negative}n")
    assert figures["i_hold_pos_na"] == pytest.approx(positive, rel=0.02)
    assert figures["i_hold_neg_na"] == pytest.approx(negative, rel=0.02)
    assert figures["i_hold_na"] == pytest.approx(70, rel=0.02)


def test_hold_window_follows_the_clock_edge(tmp_path):
    figures, log = run_bench("comp_hold", "comp_standin.spice", tmp_path)
    assert figures["t_edge_pos_ns"] == pytest.approx(251, abs=0.1)
    assert figures["t_edge_neg_ns"] == pytest.approx(1501, abs=0.1)
    assert figures["t_window_pos_ns"] == pytest.approx(1256, abs=0.1)
    assert figures["t_window_neg_ns"] == pytest.approx(2506, abs=0.1)
    assert figures["q_pos_v"] == pytest.approx(1.8, abs=0.05)
    assert figures["q_neg_v"] == pytest.approx(0, abs=0.05)


def test_hold_gives_the_stuck_current_when_q_never_moves(tmp_path):
    figures, log = run_bench("comp_hold", "comp_standin.spice", tmp_path,
                             standin_ta="3u", standin_tb="3u", standin_ipos="90n", standin_ineg="20n")
    assert not failed(log)
    assert figures["q_pos_v"] == pytest.approx(0, abs=0.05)
    assert figures["i_hold_pos_na"] == pytest.approx(20, rel=0.02)
    assert figures["i_hold_neg_na"] == pytest.approx(20, rel=0.02)
    assert figures["i_hold_na"] == pytest.approx(20, rel=0.02)


# ------------------------------------------------------------------------------
# comp_offset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [12.3, -7.6])
def test_offset_reads_the_signed_threshold(tmp_path, offset_mv):
    figures, log = run_bench("comp_offset", "comp_standin.spice", tmp_path,
                             standin_vos=f"{offset_mv}m", standin_tb="3n")
    assert figures["vos_mv"] == pytest.approx(offset_mv, abs=0.2)


def test_offset_fails_beyond_the_ramp(tmp_path):
    figures, log = run_bench("comp_offset", "comp_standin.spice", tmp_path,
                             standin_vos="60m", standin_tb="3n")
    assert failed(log)
    assert "vos_mv" not in figures


# ------------------------------------------------------------------------------
# comp_noise
# ------------------------------------------------------------------------------

def test_noise_of_a_known_resistor_over_a_known_window(tmp_path):
    figures, log = run_bench("comp_noise", "comp_standin_noise.spice", tmp_path)
    density = 4 * BOLTZMANN * 300.15 * 10e3
    assert not failed(log)
    assert figures["s_in"] == pytest.approx(density, rel=0.01)
    assert figures["t_int_ns"] == pytest.approx(1.1, rel=0.03)
    assert figures["vn_in_uv"] == pytest.approx(math.sqrt(density / 2.2e-9) * 1e6, rel=0.03)


def test_noise_rejects_an_operating_point_off_the_transient(tmp_path):
    figures, log = run_bench("comp_noise", "comp_standin_noise.spice", tmp_path, standin_drift=1)
    for net in ("sn", "sp", "tail"):
        assert re.search(rf"(?m)^Error: {net} at the .noise operating point", log)
    assert not re.search(r"(?m)^Error: f[np] at", log)


@pytest.mark.parametrize("drift, caught", [(0.2, False), (0.4, True)])
def test_noise_state_tolerance_sits_between_10_and_20_mV(tmp_path, drift, caught):
    figures, log = run_bench("comp_noise", "comp_standin_noise.spice", tmp_path, standin_drift=drift)
    assert bool(re.search(r"(?m)^Error: sn at the .noise operating point", log)) == caught
