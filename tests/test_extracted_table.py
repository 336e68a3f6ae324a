# ==============================================================================
# test_extracted_table.py   Extracted-run record: logs read per corner
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import extracted_table  # noqa: E402

LEVELS = (-1.425, -0.855, -0.285, 0.285, 0.855, 1.425)


def write_convert(spec, corner, errors, powers):
    for level, error, power in zip(LEVELS, errors, powers):
        folder = spec / "convert" / f"{corner}_vin_{level}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = 512\ncode_error_lsb = {error}\npower_uw = {power}\n"
                                            f"power_vdd_uw = {power / 2}\n")


def test_worst_error_and_highest_power_level(tmp_path):
    write_convert(tmp_path, "tt", [0.1, -0.7, 0.3, 0.2, 0.0, 0.4], [5, 6, 9, 5, 5, 5])
    worst = extracted_table.convert_worst(tmp_path, "tt")
    assert worst["code_error_lsb"] == pytest.approx(0.7)
    assert worst["power_uw"] == 9
    assert worst["power_vdd_uw"] == 4.5


def test_levels_of_another_corner_are_not_counted(tmp_path):
    write_convert(tmp_path, "ss_hot", [0.1] * 6, [5] * 6)
    write_convert(tmp_path, "ss_hot_low", [2.0] * 6, [9] * 6)
    assert extracted_table.convert_worst(tmp_path, "ss_hot")["code_error_lsb"] == pytest.approx(0.1)


def test_missing_level_fails(tmp_path):
    write_convert(tmp_path, "tt", [0.1] * 6, [5] * 6)
    (tmp_path / "convert" / "tt_vin_0.285" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        extracted_table.convert_worst(tmp_path, "tt")


def test_five_levels_fail(tmp_path):
    write_convert(tmp_path, "tt", [0.1] * 5, [5] * 5)
    with pytest.raises(ValueError):
        extracted_table.convert_worst(tmp_path, "tt")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted_table.runs(tmp_path, "plate_swing", "run.log")
