# Model agreement figure

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import agreement  # noqa: E402


def test_error_is_a_share_of_the_core_period():
    print("checking 505 us against 500 us")
    assert agreement.error_pct(505e-6, 500e-6) == pytest.approx(1.0, rel=1e-9)


def test_error_has_the_same_size_in_both_orders():
    print("checking a model period on either side of the core's")
    assert agreement.error_pct(490e-6, 500e-6) == pytest.approx(2.0, rel=1e-9)
    assert agreement.error_pct(500e-6, 490e-6) == pytest.approx(100 * (500 / 490 - 1), rel=1e-9)


@pytest.mark.parametrize("model, core", [(None, 5e-4), (5e-4, 0.0), (float("nan"), 5e-4), ("5e-4", 5e-4), (True, 5e-4)])
def test_missing_or_garbled_period_fails(model, core):
    print(f"checking that {model!r} against {core!r} fails")
    with pytest.raises(ValueError):
        agreement.error_pct(model, core)
