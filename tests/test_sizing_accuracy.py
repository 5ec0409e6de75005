import math

import pytest

from brelay.sizing import accuracy


@pytest.mark.parametrize("key, ours, theirs, expected", [
    ("dc_gain_db", 61.0, 60.0, 1.0),
    ("ugf_mhz", 190.0, 200.0, -5.0),
    ("phase_margin_deg", 52.0, 55.0, -3.0),
    ("idd_ma", 1.515, 1.5, 1.0),
    ("saturation_v", 0.048, 0.05, -2.0),
])
def test_error_is_model_minus_ngspice_in_its_unit(key, ours, theirs, expected):
    assert accuracy.error(key, ours, theirs) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[-3.0, 1.0, 2.0], [2.0, 1.0, -3.0]])
def test_summary_picks_both_extremes_in_either_order(values):
    found = accuracy.summary({"phase_margin_deg": values})["phase_margin_deg"]
    assert (found["low"], found["high"], found["median"], found["count"]) == (-3.0, 2.0, 2.0, 3)
    assert found["p95"] == pytest.approx(2.9)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_summary_of_no_or_garbled_errors_fails(values):
    with pytest.raises(ValueError, match="dc_gain_db"):
        accuracy.summary({"dc_gain_db": values})
