import math

import numpy as np
import pytest

from tusmix.measure import MeasureError, latched_decisions, rising_edges
from tusmix.post_calcheck import SETTLE_S, check_code, summarise

VDDL = 1.2


def clock(time, period=20e-9, delay=5e-9):
    phase = np.mod(time - delay, period)
    return np.where((time >= delay) & (phase < period / 2), VDDL, 0.0)


def test_rising_edges_only():
    time = np.linspace(0, 100e-9, 100001)
    edges = rising_edges(time, clock(time), VDDL / 2)
    assert edges == pytest.approx([5e-9, 25e-9, 45e-9, 65e-9, 85e-9], abs=2e-12)


def test_decision_is_read_on_the_next_edge():
    time = np.linspace(0, 100e-9, 100001)
    # the comparator answers 1 after the edge at 25 ns and 0 after the one at 65 ns
    output = np.where((time > 26e-9) & (time < 66e-9), VDDL, 0.0)
    assert latched_decisions(time, clock(time), output, VDDL / 2, 0.0) == [False, True, True, False]


def test_too_few_edges_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        latched_decisions(time, clock(time), np.zeros_like(time), VDDL / 2, 0.0)


def run(if_mv, ref_mv, answer):
    time = np.arange(0, SETTLE_S + 90e-9, 1e-12)
    table = {
        "time": time,
        "v(if)": if_mv * 1e-3 * np.sin(2 * math.pi * 2.4e9 * time) + 0.04 * np.sin(2 * math.pi * 21.6e9 * time),
        "v(ref)": ref_mv * 1e-3 * np.sin(2 * math.pi * 2.4e9 * time),
        "v(x1.pdi)": np.full_like(time, 0.25 + if_mv * 1e-3 * 5),
        "v(x1.pdr)": np.full_like(time, 0.25 + ref_mv * 1e-3 * 5),
        "v(clk)": clock(time),
        "v(cmp)": np.full_like(time, VDDL if answer else 0.0),
        "v(vddl)": np.full_like(time, VDDL),
        "v(x1.xpdi.rb)": 0.18 * np.sin(2 * math.pi * 2.4e9 * time) + 0.0018 * np.sin(2 * math.pi * 21.6e9 * time),
    }
    return check_code(table)


def test_right_answers_count_no_error():
    figures = run(56.0, 35.6, True)
    assert figures["errors"] == 0 and figures["decisions"] >= 3
    assert figures["if_mv"] == pytest.approx(56.0, rel=1e-3)
    assert figures["lo_residue_pct"] == pytest.approx(1.0, rel=0.01)


def test_wrong_answer_counts_every_decision():
    figures = run(20.0, 35.6, True)
    assert figures["errors"] == figures["decisions"]


def test_code_within_a_decibel_of_ref_is_an_error():
    figures = run(35.6 * 10 ** (0.5 / 20), 35.6, True)
    assert figures["errors"] == 1


def test_slope_from_both_codes_in_either_order():
    low, high = run(20.0, 35.6, False), run(56.0, 35.6, True)
    figures = summarise({0: low, 31: high})
    expected = (56.0 - 20.0) * 5 / (20 * math.log10(56.0 / 20.0))
    assert figures["detector_slope_mv_db"] == pytest.approx(expected, rel=1e-3)
    assert figures["decision_errors"] == 0
    falling = summarise({0: high, 31: low})
    assert falling["detector_slope_mv_db"] == pytest.approx(expected, rel=1e-3)


def test_margins_name_the_side_each_code_must_be_on():
    low, high = run(20.0, 35.6, False), run(56.0, 35.6, True)
    figures = summarise({0: low, 31: high})
    assert figures["margin_db_code0"] == pytest.approx(20 * math.log10(35.6 / 20.0), rel=1e-3)
    assert figures["margin_db_code31"] == pytest.approx(20 * math.log10(56.0 / 35.6), rel=1e-3)

    # a range that lies wholly above REF leaves code 0 with a negative margin
    above = summarise({0: run(45.0, 35.6, True), 31: high})
    assert above["margin_db_code0"] == pytest.approx(-20 * math.log10(45.0 / 35.6), rel=1e-3)
