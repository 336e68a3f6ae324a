# ==============================================================================
# test_convert.py   Measurement code of the convert bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = (CASES / "convert_good.log").read_text()


# ---- decoding ------------------------------------------------------------------

def test_codes_read_msb_first():
    values = convert.measures(GOOD)
    assert convert.code_from(values, 1.8) == 0b1111100110
    assert convert.code_from(values, 1.8, "_first") == 0b0000011001


def test_mid_rail_bit_fails():
    values = convert.measures(GOOD)
    values["v_data3"] = 0.9
    with pytest.raises(convert.BenchError, match="data3"):
        convert.code_from(values, 1.8)


def test_low_valid_fails():
    values = convert.measures(GOOD)
    values["v_valid"] = 0.0
    with pytest.raises(convert.BenchError, match="valid"):
        convert.code_from(values, 1.8)


def test_missing_bit_fails():
    values = convert.measures(GOOD)
    del values["v_data0"]
    with pytest.raises(KeyError):
        convert.code_from(values, 1.8)


def test_failed_measure_fails():
    text = GOOD + "meas tran v_data5 find v(data5_l) at=2.1e-05 failed!\n"
    with pytest.raises(convert.BenchError, match="v_data5"):
        convert.measures(text)


def test_garbled_log_gives_no_code():
    values = convert.measures("v_data9 = banana\nnothing here\n")
    with pytest.raises(KeyError):
        convert.code_from(values, 1.8)


# ---- code error ----------------------------------------------------------------

def test_ideal_centre_at_both_ends():
    assert convert.ideal_centre(1.425, 1.5) == pytest.approx(997.9)
    assert convert.ideal_centre(-1.425, 1.5) == pytest.approx(25.1)


def test_code_error_is_distance_either_side():
    assert convert.code_error_lsb(998, 1.425, 1.5) == pytest.approx(0.1)
    assert convert.code_error_lsb(996, 1.425, 1.5) == pytest.approx(1.9)
    assert convert.code_error_lsb(25, -1.425, 1.5) == pytest.approx(0.1)
    # a sign slip in vin lands nearly full scale away
    assert convert.code_error_lsb(998, -1.425, 1.5) > 900


# ---- power ---------------------------------------------------------------------

def test_power_adds_both_supplies_and_the_drivers():
    values = convert.measures(GOOD)
    assert convert.vdd_uw(values, 1.8) == pytest.approx(1.8 * 3)
    assert convert.power_uw(values, 1.8, 1.5) == pytest.approx(1.8 * 3 + 1.5 * 4)


def test_power_sign_follows_source_current():
    values = {"i_vdd": 1e-6, "i_vdd_drv": 0.0, "i_vref": 0.0}
    assert convert.power_uw(values, 1.8, 1.5) == pytest.approx(-1.8)
    values = {"i_vdd": 0.0, "i_vdd_drv": 1e-6, "i_vref": 0.0}
    assert convert.power_uw(values, 1.8, 1.5) == pytest.approx(-1.8)


def test_power_without_the_drivers_share_fails():
    values = convert.measures(GOOD)
    del values["i_vdd_drv"]
    with pytest.raises(KeyError):
        convert.power_uw(values, 1.8, 1.5)


def test_second_analysis_fails():
    with pytest.raises(convert.BenchError, match="twice"):
        convert.measures(GOOD + "v_data9 = 0.0\n")


# ---- drivers on their own supply -----------------------------------------------

def test_every_driver_in_sar_analog_moves_to_its_own_supply():
    text, moved = convert.drivers_apart((CASES / "analog_drivers.spice").read_text())
    assert moved == 3
    lines = text.splitlines()
    header = next(line for line in lines if line.lower().startswith(".subckt sar_analog"))
    assert header.split()[1:4] == ["sar_analog_drv", "VDD", "VDD_DRV"]
    assert header.split()[-2:] == ["CMP", "CMPB"]
    assert text.count(".ends") == 2
    drivers = {line.split()[0]: line.split() for line in lines if line.split()[-1:] == ["drv"]}
    assert [drivers[name][1] for name in ("XDP9A", "XDP9B", "XDN9")] == ["VDD_DRV"] * 3
    # the split driver keeps its output, and cells that are not drivers keep VDD
    assert drivers["XDP9B"][1:] == ["VDD_DRV", "VSS", "VREF", "DP9", "SMP", "BP9", "drv"]
    assert drivers["XDS"][1] == "VDD"
    assert next(line for line in lines if line.startswith("XSP9")).split()[1] == "VDD"


def test_the_rewrite_counts_the_project_drivers():
    text, moved = convert.drivers_apart(convert.ANALOG.read_text())
    names = [line.split()[0] for line in text.splitlines() if line.split()[-1:] == ["drv"]]
    assert moved == len(names) > 0
    assert all(name.startswith(("XDP", "XDN")) for name in names)
    assert ".ends sar_analog_drv" in text


def test_sar_analog_without_drivers_fails():
    with pytest.raises(convert.BenchError, match="no drv"):
        convert.drivers_apart((CASES / "analog_no_drivers.spice").read_text())


def test_rewrite_without_sar_analog_fails():
    with pytest.raises(convert.BenchError, match="sar_analog"):
        convert.drivers_apart("* nothing here\n.end\n")


def test_driver_off_vdd_fails():
    text = (CASES / "analog_drivers.spice").read_text().replace("XDN9 VDD ", "XDN9 VDDA ")
    with pytest.raises(convert.BenchError, match="XDN9"):
        convert.drivers_apart(text)


def test_deck_feeds_the_drivers_and_averages_them():
    text = convert.deck("header.spice", "cells.spice", 0.285)
    assert "vvdd_drv vdd_drv 0 {vdd}" in text
    assert "xadc vdd vdd_drv 0 vref " in text
    assert ".meas tran i_vdd_drv avg i(vvdd_drv) from=1.08333" in text


def test_deck_requests_conversions_back_to_back():
    text = convert.deck("header.spice", "cells.spice", 0.285)
    assert "vstart start_src 0 {vdd}" in text
    assert "abridge_in [clk rst_n start cmp_logic] [d_clk d_rst_n d_start d_cmp] bridge_in" in text
    assert "acontrol [d_clk d_rst_n d_start d_cmp] [d_smp " in text


# ---- integration and the decision reference ------------------------------------

def test_sign_off_deck_integrates_with_gear():
    text = convert.deck("header.spice", "cells.spice", 0.285)
    assert ".options method=gear" in text
    assert ".options reltol=2e-3" in text and "\n.tran 20n " in text
    assert "vfine" not in text and ".control" not in text


def test_reference_deck_is_trapezoidal_with_fine_windows():
    text = convert.deck("header.spice", "cells.spice", 0.285, reference=True)
    assert "method=gear" not in text and "reltol" not in text
    assert "vfine fine 0 pwl(" in text
    # one run, measured in the control block, so nothing is printed twice
    assert "\n.tran" not in text and "\n.meas" not in text
    control = text.split(".control", 1)[1]
    assert control.splitlines()[1].startswith("tran 10n ")
    assert "meas tran v_data0 find" in control and "wrdata reference_steps v(ckc)" in control
    assert "rusage time" in control


def test_fine_windows_follow_each_ckc_edge():
    windows = convert.fine_windows()
    assert len(windows) == 20
    period = convert.T_CLK
    # CKC rises at (k + 0.5) T of each conversion, cycle 0 at 1 T and at 13 T
    assert windows[0][0] == pytest.approx(3.5 * period - 1e-9)
    assert windows[9][1] == pytest.approx(12.5 * period + 10e-9)
    assert windows[10][0] == pytest.approx(15.5 * period - 1e-9)
    assert windows[19][1] == pytest.approx(24.5 * period + 10e-9)


def test_fine_source_has_a_corner_every_20_ps():
    lines = convert.fine_source([(1e-6, 1e-6 + 100e-12)])
    words = " ".join(line.lstrip("+") for line in lines[:-1]).replace("vfine fine 0 pwl(", "").rstrip(")").split()
    times = [float(word) for word in words[0::2]]
    assert times[0] == 0
    assert times[1:] == pytest.approx([1e-6 + index * 20e-12 for index in range(6)])


def stepped(windows, step, ckc_delay=2.4e-9, vdd=1.8):
    """Time points 10 ns apart outside the windows and `step` inside, CKC rising in each."""
    times, time = [], 0.0
    for start, end in windows:
        times += [time + index * 10e-9 for index in range(round((start - time) / 10e-9)) if time + index * 10e-9 < start - 1e-12]
        times += [start + index * step for index in range(round((end - start) / step) + 1)]
        time = end + 10e-9
    rises = [start + 1e-9 + ckc_delay for start, _ in windows]
    ckc = [vdd if any(rise <= point < rise + 400e-9 for rise in rises) else 0.0 for point in times]
    return times, ckc


def test_step_check_passes_fine_windows():
    windows = [(100e-9, 111e-9), (900e-9, 911e-9)]
    largest, count = convert.step_check(*stepped(windows, 20e-12), 1.8, windows)
    assert largest == pytest.approx(20e-12, rel=1e-3)
    assert count == 2 * 551


def test_step_check_fails_a_coarse_window():
    windows = [(100e-9, 111e-9), (900e-9, 911e-9)]
    with pytest.raises(convert.BenchError, match="40.00 ps"):
        convert.step_check(*stepped(windows, 40e-12), 1.8, windows)


def test_step_check_fails_a_late_ckc_edge():
    windows = [(100e-9, 111e-9), (900e-9, 911e-9)]
    with pytest.raises(convert.BenchError, match="outside its window"):
        convert.step_check(*stepped(windows, 20e-12, ckc_delay=4.5e-9), 1.8, windows)


def test_step_check_fails_a_missing_edge():
    windows = [(100e-9, 111e-9), (900e-9, 911e-9)]
    times, ckc = stepped(windows, 20e-12)
    with pytest.raises(convert.BenchError, match="CKC rose 1 times"):
        convert.step_check(times, [0.0 if time > 500e-9 else level for time, level in zip(times, ckc)], 1.8, windows)


def test_steps_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(convert.BenchError, match="missing"):
        convert.read_steps(tmp_path / "reference_steps")
    path = tmp_path / "reference_steps"
    path.write_text(" 0.0000000000e+00  0.0000000000e+00\n 1.0e-08 banana\n")
    with pytest.raises(convert.BenchError, match="line 2"):
        convert.read_steps(path)
    path.write_text(" 1.0e-08 0\n 0.5e-08 0\n")
    with pytest.raises(convert.BenchError, match="out of order"):
        convert.step_check(*convert.read_steps(path), 1.8, [(0.0, 1e-8)])


def test_plate_deck_integrates_with_gear():
    text = (ROOT / "benches" / "plate_swing.sp").read_text()
    assert ".options method=gear" in text
    assert text.index(".options method=gear") < text.index("\ntran ")
