# ==============================================================================
# test_mismatch.py   Mismatch record: codes read, failures listed
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_code_is_read_from_its_own_line(tmp_path):
    write_log(tmp_path / "run", "code_first = 414\ncode_first_ideal = 414.220\ncode = 609\ncode_ideal = 608.780\n")
    assert mismatch.code_of(tmp_path / "run") == 609


@pytest.mark.parametrize("text", ["", "code = \n", "code = 6o9\n", "code_first = 414\n"])
def test_missing_or_garbled_code_gives_none(tmp_path, text):
    write_log(tmp_path / "run", text)
    assert mismatch.code_of(tmp_path / "run") is None
    assert mismatch.code_of(tmp_path / "absent") is None


def test_record_lists_failed_seeds_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "RUNS", tmp_path)
    monkeypatch.setattr(mismatch.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "", ""))
    for vin in mismatch.LEVELS:
        centre = round(mismatch.ideal_centre(vin))
        write_log(tmp_path / f"tt_vin_{vin}", f"code = {centre}\n")
        write_log(tmp_path / f"tt_vin_{vin}_sample_1", f"code = {centre + 2}\n")
        write_log(tmp_path / f"tt_vin_{vin}_sample_2", f"code = {centre - 2}\n" if vin != 1.425 else "")
    out = tmp_path / "record.md"
    monkeypatch.setattr(sys, "argv", ["mismatch.py", "--samples", "2", "--out", str(out)])
    assert mismatch.main() == 1
    rows = {line.split("|")[1].strip(): line for line in out.read_text().splitlines() if line.startswith("| ")}
    assert rows["1.425"].split("|")[4].strip() == "1000 -"
    assert rows["1.425"].split("|")[8].strip() == "2"
    assert rows["-0.285"].split("|")[6].strip() == "2.83"
    assert rows["-0.285"].split("|")[8].strip() == "none"
