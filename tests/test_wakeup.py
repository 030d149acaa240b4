import math

import numpy as np
import pytest

from tusmix.measure import MeasureError
from tusmix.post_wakeup import EN_RISE_S, reference_lead, wake_time

LO_HZ = 21.6e9


def waveforms(current_tau, voltage_tau, end=400e-9):
    time = np.arange(0, end, 1e-12)
    after = np.clip(time - EN_RISE_S, 0, None)
    ripple = np.sin(2 * math.pi * LO_HZ * time)
    on = time > EN_RISE_S
    current = on * (2e-3 * (1 - np.exp(-after / current_tau)) + 1e-3 * ripple)
    voltage = 2.5 - on * 1.25 * (1 - np.exp(-after / voltage_tau)) + on * 0.08 * ripple
    return time, current, voltage


def test_slower_of_the_two_sets_the_time():
    time, current, voltage = waveforms(10e-9, 25e-9)
    wake, current_final, voltage_final = wake_time(time, current, voltage)
    # 5 mV of 1.25 V after 25 ns * ln(250), within one averaging window
    assert wake == pytest.approx(25e-9 * math.log(250), abs=0.5e-9)
    assert current_final == pytest.approx(2e-3, rel=1e-3)
    assert voltage_final == pytest.approx(1.25, abs=1e-3)


def test_current_can_be_the_slower_one():
    time, current, voltage = waveforms(30e-9, 5e-9)
    wake, _, _ = wake_time(time, current, voltage)
    assert wake == pytest.approx(30e-9 * math.log(50), abs=0.5e-9)


def test_run_too_short_fails():
    time, current, voltage = waveforms(10e-9, 60e-9, end=150e-9)
    with pytest.raises(MeasureError):
        wake_time(time, current, voltage)


def header_and_loop(loop_tau, header_ns, end=100e-9):
    time = np.arange(0, end, 10e-12)
    after = np.clip(time - EN_RISE_S, 0, None)
    loop = (time > EN_RISE_S) * 0.05 * (1 - np.exp(-after / loop_tau))
    supply = np.full_like(time, 2.5)
    load = np.where(time > EN_RISE_S + header_ns * 1e-9, 2.5, 0.0)
    return time, loop, load, supply


def test_reference_lead_is_header_less_loop():
    # 2% band after 5 ns * ln(50); header at 30 ns after EN
    time, loop, load, supply = header_and_loop(5e-9, 30)
    assert reference_lead(time, loop, load, supply) == pytest.approx(30e-9 - 5e-9 * math.log(50), abs=0.1e-9)


def test_late_loop_gives_a_negative_lead():
    time, loop, load, supply = header_and_loop(12e-9, 20, end=300e-9)
    assert reference_lead(time, loop, load, supply) == pytest.approx(20e-9 - 12e-9 * math.log(50), abs=0.1e-9)
    assert reference_lead(time, loop, load, supply) < 0


def test_header_that_never_closes_fails():
    time, loop, load, supply = header_and_loop(5e-9, 30)
    with pytest.raises(MeasureError):
        reference_lead(time, loop, np.zeros_like(load), supply)


def test_dead_loop_fails():
    time, loop, load, supply = header_and_loop(5e-9, 30)
    with pytest.raises(MeasureError):
        reference_lead(time, np.zeros_like(loop), load, supply)
