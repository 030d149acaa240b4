import math

import numpy as np
import pytest

from tusmix.measure import MeasureError
from tusmix.post_refstep import figures

IF_HZ = 2.4e9


def table(decisions=(1, 0), if_mv=35.0, below_db=-0.5, above_db=0.5, end=54e-9, delay=1e-9):
    time = np.arange(0, end, 2e-12)
    ref = np.where(time < 26e-9, if_mv * 10 ** (below_db / 20), if_mv * 10 ** (above_db / 20)) * 1e-3
    clock = np.where(((time - 4e-9) % 20e-9) < 10e-9, 1.2, 0.0) * (time >= 4e-9)
    cmp = np.zeros_like(time)
    for edge, decision in zip((24e-9, 44e-9), decisions):
        cmp = np.where(time > edge + delay, float(decision) * 1.2, cmp)
    return {
        "time": time,
        "v(if)": if_mv * 1e-3 * np.sin(2 * math.pi * IF_HZ * time),
        "v(ref)": ref * np.sin(2 * math.pi * IF_HZ * time),
        "v(x1.pdi)": np.zeros_like(time),
        "v(x1.pdr)": np.zeros_like(time),
        "v(clk)": clock,
        "v(cmp)": cmp,
        "v(vddl)": np.full_like(time, 1.2),
    }


def test_right_decisions_and_distances():
    result = figures(table())
    assert result["errors"] == 0
    assert result["ref_below_db"] == pytest.approx(-0.5, abs=0.01)
    assert result["ref_above_db"] == pytest.approx(0.5, abs=0.01)
    assert (result["cmp_below"], result["cmp_above"]) == (1, 0)


def test_slow_decisions_are_read_after_they_settle():
    # regeneration of 7 ns, as the comparator takes at slow with a 7 mV input
    assert figures(table(delay=7e-9))["errors"] == 0


def test_swapped_or_stuck_decisions_count():
    assert figures(table(decisions=(0, 1)))["errors"] == 2
    assert figures(table(decisions=(1, 1)))["errors"] == 1
    assert figures(table(decisions=(0, 0)))["errors"] == 1


def test_decisions_follow_the_measured_levels():
    # REF set the other way round: the same decisions are now both wrong
    assert figures(table(below_db=0.5, above_db=-0.5))["errors"] == 2


def test_run_too_short_fails():
    with pytest.raises(MeasureError):
        figures(table(end=46e-9))
