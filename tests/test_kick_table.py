# ==============================================================================
# test_kick_table.py   Kickback record: figures read from a run log
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import kick_table  # noqa: E402

LOG = """kick_first_mv = 8.0500000000e+00
kick_last_mv = -8.504120000e-02
kick_first_minus_mv = -7.815000000e+00
kick_last_minus_mv = 1.0517470000e-01
"""


def test_each_kick_keeps_its_sign():
    found = kick_table.figures_of(LOG)
    assert found["kick_first_mv"] == pytest.approx(8.05)
    assert found["kick_last_mv"] == pytest.approx(-0.0850412)
    assert found["kick_first_minus_mv"] == pytest.approx(-7.815)
    assert found["kick_last_minus_mv"] == pytest.approx(0.1051747)


@pytest.mark.parametrize("log", [LOG.replace("kick_last_mv", "kick_lost_mv"),
                                 LOG.replace("-8.504120000e-02", "-8.5o4e-02"), ""])
def test_missing_or_garbled_kick_fails(log):
    with pytest.raises(ValueError):
        kick_table.figures_of(log)
