import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tusmix.offset import OffsetError, find_offset, offset_from_table, sample_decisions
from tusmix.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

PERIOD = 20e-9
VDDL = 1.2


def ramp_table(start, stop, cycles=60, decide=None, delay=2e-9, points=100):
    """A clocked comparator on a linear ramp, CMP settling delay after each rising edge."""
    time = np.linspace(0, (cycles + 1) * PERIOD, (cycles + 1) * points + 1)
    diff = start + (stop - start) * time / (cycles * PERIOD)

    edges = PERIOD / 2 + PERIOD * np.arange(cycles + 1)
    phase = np.mod(time - PERIOD / 2, PERIOD)
    clock = np.clip(phase / 100e-12, 0, 1) * VDDL
    clock[phase > PERIOD / 2] = 0
    clock[time < PERIOD / 2] = 0

    decision = np.full_like(time, VDDL)
    for edge in edges:
        value = decide(np.interp(edge, time, diff))
        decision[time >= edge + delay] = VDDL if value else 0.0
    return {"time": time, "diff": diff, "clock": clock, "decision": decision}


def threshold(offset):
    return lambda diff: diff > offset


def step(table):
    diff, _ = sample_decisions(table["time"], table["diff"], table["clock"], table["decision"])
    return abs(np.median(np.diff(diff)))


# known answers

@pytest.mark.parametrize("offset", [0.7e-3, -0.4e-3, 0.0])
def test_rising_ramp_gives_the_offset(offset):
    table = ramp_table(-3e-3, 3e-3, decide=threshold(offset))
    assert offset_from_table(table) == pytest.approx(offset, abs=step(table) / 2)


@pytest.mark.parametrize("offset", [0.7e-3, -0.4e-3])
def test_falling_ramp_gives_the_same_offset(offset):
    table = ramp_table(3e-3, -3e-3, decide=threshold(offset))
    assert offset_from_table(table) == pytest.approx(offset, abs=step(table) / 2)


def test_differential_is_taken_at_the_clock_edge():
    # A steep ramp with CMP settling late: the differential at CMP's edge is
    # 0.8 of a step higher than at the clock edge.
    table = ramp_table(-3e-3, 3e-3, cycles=30, decide=threshold(0.0), delay=0.8 * PERIOD)
    diff, ones = sample_decisions(table["time"], table["diff"], table["clock"], table["decision"])
    last_zero = diff[np.flatnonzero(~ones)[-1]]
    first_one = diff[np.flatnonzero(ones)[0]]
    assert last_zero < 0 < first_one
    assert offset_from_table(table) == pytest.approx((last_zero + first_one) / 2, abs=1e-9)


def test_decision_is_read_before_the_next_edge():
    table = ramp_table(-3e-3, 3e-3, decide=threshold(1e-3))
    _, ones = sample_decisions(table["time"], table["diff"], table["clock"], table["decision"])
    diff_at_edges = np.interp(PERIOD / 2 + PERIOD * np.arange(len(ones)), table["time"], table["diff"])
    assert np.array_equal(ones, diff_at_edges > 1e-3)


def test_a_few_toggles_near_the_threshold_are_averaged():
    assert find_offset([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0], [0, 1, 0, 1, 1, 1], window=3) == pytest.approx(-0.5)


# failures

def test_inverted_comparator_fails():
    table = ramp_table(-3e-3, 3e-3, decide=lambda diff: diff < 0.2e-3)
    with pytest.raises(OffsetError, match="no 0-to-1"):
        offset_from_table(table)


def test_offset_beyond_the_ramp_fails():
    table = ramp_table(-3e-3, 3e-3, decide=threshold(4e-3))
    with pytest.raises(OffsetError, match="no 0-to-1"):
        offset_from_table(table)


def test_chattering_decisions_fail():
    ones = np.arange(40) % 2 == 1
    ones[-1] = True
    with pytest.raises(OffsetError, match="changes"):
        find_offset(np.linspace(-1e-3, 1e-3, 40), ones)


def test_toggles_far_apart_fail():
    with pytest.raises(OffsetError, match="toggles"):
        find_offset([-2e-3, -1e-3, 0.0, 1e-3, 2e-3], [0, 1, 1, 0, 1])


def test_unsettled_decision_fails():
    table = ramp_table(-3e-3, 3e-3, decide=threshold(0.0))
    table["decision"] = np.where(table["time"] > 30 * PERIOD, VDDL / 2, table["decision"])
    with pytest.raises(OffsetError, match="logic level"):
        offset_from_table(table)


def test_missing_clock_fails():
    table = ramp_table(-3e-3, 3e-3, decide=threshold(0.0))
    table["clock"] = np.zeros_like(table["time"])
    with pytest.raises(OffsetError, match="clock"):
        offset_from_table(table)


# post script

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "tusmix.post_comparator"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write_table(path, table):
    names = ["time", "diff", "clock", "decision"]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_post_prints_the_offset_in_millivolts(tmp_path):
    write_table(tmp_path / "ramp.txt", ramp_table(-3e-3, 3e-3, decide=threshold(0.7e-3)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "offset_mv"
    assert float(value) == pytest.approx(0.7, abs=0.06)


def test_post_fails_without_a_table(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


@pytest.mark.parametrize("case", ["ramp_garbled", "ramp_no_decision", "ramp_one_row"])
def test_post_fails_on_a_bad_table(tmp_path, case):
    (tmp_path / "ramp.txt").write_text((CASES / f"{case}.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_reader_names_the_missing_column():
    with pytest.raises(WaveformError, match="decision"):
        read_table(CASES / "ramp_no_decision.txt", required=("time", "diff", "clock", "decision"))
