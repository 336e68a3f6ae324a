# ==============================================================================
# test_convert.py   Measurement code of the convert bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402

GOOD = (ROOT / "tests" / "cases" / "convert_good.log").read_text()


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

def test_power_adds_both_supplies():
    values = convert.measures(GOOD)
    assert convert.power_uw(values, 1.8, 1.5) == pytest.approx(1.8 * 2 + 1.5 * 4)


def test_power_sign_follows_source_current():
    values = {"i_vdd": 1e-6, "i_vref": 0.0}
    assert convert.power_uw(values, 1.8, 1.5) == pytest.approx(-1.8)


def test_second_analysis_fails():
    with pytest.raises(convert.BenchError, match="twice"):
        convert.measures(GOOD + "v_data9 = 0.0\n")
