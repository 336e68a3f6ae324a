# ==============================================================================
# test_unit_benches.py   Unit-bench measurements on behavioural stand-ins
# ==============================================================================

import math
from pathlib import Path

import pytest

from standin_decks import run_standin

ROOT = Path(__file__).resolve().parent.parent
STANDINS = ROOT / "tests" / "cases" / "unit_standins.spice"

# stand-in loads: 2 fF/um2 MIM units of 2.086 um plus the benches' wire loads
UNIT_F = 2.086 ** 2 * 2e-15
TOP_PLATE_F = 512 * UNIT_F + 250e-15
DRIVER_LOAD_F = 64 * UNIT_F + 32e-15
TENTH_LSB = 0.1 * 1.5 / 512


def run_bench(bench, tmp_path, **params):
    """Run benches/BENCH.sp at 1.8 V on the stand-ins; return (figures, log)."""
    code, figures, log = run_standin(bench, STANDINS, params, tmp_path, "stand-in cells")
    assert code == 0, log[-2000:]
    return figures, log


def settling_ns(ohms, farads, step):
    return 1e9 * ohms * farads * math.log(step / TENTH_LSB)


# ------------------------------------------------------------------------------
# unit_tgate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [("2k", "9k"), ("9k", "2k")])
def test_ron_takes_the_worst_input(tmp_path, low, high):
    figures, _ = run_bench("unit_tgate", tmp_path, standin_ron_low=low, standin_ron_high=high)
    assert figures["ron_max_kohm"] == pytest.approx(9.0, rel=1e-3)


# ------------------------------------------------------------------------------
# unit_topsw
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("up, down", [(20e3, 10e3), (10e3, 20e3)])
def test_reset_takes_the_slower_direction(tmp_path, up, down):
    figures, _ = run_bench("unit_topsw", tmp_path, standin_up=up, standin_down=down, standin_leak="7.1g")
    # the plate resets through its 1 kOhm VCM source as well
    expected = settling_ns(20e3 + 1e3, TOP_PLATE_F, 0.75)
    assert figures["t_reset_ns"] == pytest.approx(expected, abs=5)


@pytest.mark.parametrize("ohms, picoamps", [("7.1g", 100), ("3.55g", 200)])
def test_leakage_from_the_held_plate(tmp_path, ohms, picoamps):
    figures, _ = run_bench("unit_topsw", tmp_path, standin_up="10k", standin_down="10k", standin_leak=ohms)
    assert figures["i_leak_pa"] == pytest.approx(picoamps, rel=1e-3)


# ------------------------------------------------------------------------------
# unit_drv
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(20e3, 40e3), (40e3, 20e3)])
def test_settling_takes_the_slower_edge(tmp_path, rise, fall):
    figures, _ = run_bench("unit_drv", tmp_path, standin_rise=rise, standin_fall=fall)
    assert figures["t_settle_ns"] == pytest.approx(settling_ns(40e3, DRIVER_LOAD_F, 1.5), abs=4)


def test_settling_that_never_ends_reads_its_whole_window(tmp_path):
    figures, _ = run_bench("unit_drv", tmp_path, standin_rise="20k", standin_fall="1g")
    assert figures["t_settle_ns"] > 490
