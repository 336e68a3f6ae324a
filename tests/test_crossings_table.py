# ==============================================================================
# test_crossings_table.py   Crossings record: pivot of the run's values
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings_table  # noqa: E402

CORNERS = ["cold", "hot"]


def entry(row, where, value, unit="LSB"):
    return {"row": row, "where": where, "value": value, "unit": unit}


def test_each_figure_lands_under_its_corner_and_level():
    table = crossings_table.pivot([entry("code", "hot vin=1.4", "0.9"), entry("code", "cold vin=1.4", "2.1"),
                                   entry("code", "cold vin=-1.4", "0.1")], CORNERS)
    assert table[("code", "vin=1.4", "LSB")] == {"hot": "0.9", "cold": "2.1"}
    assert table[("code", "vin=-1.4", "LSB")] == {"cold": "0.1"}


@pytest.mark.parametrize("values", [[entry("code", "warm", "1")], [entry("code", "hot", "1.2.3")],
                                    [entry("code", "hot", "")]])
def test_unknown_corner_or_garbled_value_fails(values):
    with pytest.raises(ValueError):
        crossings_table.pivot(values, CORNERS)
