import numpy as np
import pytest

from tusmix.measure import MeasureError
from tusmix.post_polarity import figures


def table(cmp_high_after=None, pdi=0.14, pdr=0.24, stop=100e-9):
    time = np.arange(0, stop, 10e-12)
    clock = np.where((time % 20e-9) >= 5e-9, 1.2, 0.0) * ((time % 20e-9) < 15e-9)
    cmp = np.zeros_like(time)
    if cmp_high_after is not None:
        cmp[time >= cmp_high_after] = 1.2
    return {"time": time, "v(x1.pdi)": np.full_like(time, pdi), "v(x1.pdr)": np.full_like(time, pdr),
            "v(clk)": clock, "v(cmp)": cmp, "v(vddl)": np.full_like(time, 1.2)}


def test_low_cmp_is_right():
    result = figures(table())
    assert result["wrong_decisions"] == 0 and result["decisions"] == 2
    assert result["pdr_above_pdi_mv"] == pytest.approx(100)


def test_high_cmp_counts_every_decision():
    assert figures(table(cmp_high_after=0))["wrong_decisions"] == 2


def test_swapped_levels_show_as_negative():
    assert figures(table(pdi=0.24, pdr=0.14))["pdr_above_pdi_mv"] == pytest.approx(-100)


def test_too_short_a_run_fails():
    with pytest.raises(MeasureError):
        figures(table(stop=40e-9))
