import math

import numpy as np
import pytest

from tusmix.measure import (MeasureError, gain_db, period_average, settling_time,
                            source_amplitude, tone_amplitude)

IF_HZ = 2.4e9
LO_HZ = 21.6e9


def sim_time(end, step=1e-12, jitter=0.3, seed=1):
    # uneven steps, as a simulator writes them
    rng = np.random.default_rng(seed)
    steps = step * (1 + jitter * (rng.random(int(end / step) + 10) - 0.5))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def test_source_levels():
    assert source_amplitude(-40) == pytest.approx(6.325e-3, rel=1e-3)
    assert source_amplitude(-32) == pytest.approx(15.89e-3, rel=1e-3)
    assert source_amplitude(0) == pytest.approx(0.6325, rel=1e-3)


def test_gain_of_known_amplitudes():
    assert gain_db(14.2e-3, source_amplitude(-40)) == pytest.approx(7.0, abs=0.05)
    assert gain_db(35.6e-3, source_amplitude(-32)) == pytest.approx(7.0, abs=0.05)
    assert gain_db(2 * 14.2e-3, source_amplitude(-40)) == pytest.approx(13.05, abs=0.05)
    assert gain_db(1e-3, 2e-3) < 0
    with pytest.raises(MeasureError):
        gain_db(0.0, 1e-3)


def test_tone_beside_a_larger_lo():
    time = sim_time(5e-9)
    wave = 0.0142 * np.sin(2 * math.pi * IF_HZ * time + 0.4) + 0.085 * np.sin(2 * math.pi * LO_HZ * time) + 1.2
    assert tone_amplitude(time, wave, IF_HZ, 4) == pytest.approx(0.0142, rel=2e-3)
    assert tone_amplitude(time, wave, LO_HZ, 36) == pytest.approx(0.085, rel=5e-3)


def test_window_moved_by_whole_samples():
    # dropping trailing samples moves the window; the tone must not change
    time = sim_time(5e-9)
    wave = 0.0142 * np.sin(2 * math.pi * IF_HZ * time) + 0.085 * np.sin(2 * math.pi * LO_HZ * time)
    reference = tone_amplitude(time, wave, IF_HZ, 4)
    for cut in (1, 7, 50):
        moved = tone_amplitude(time[:-cut], wave[:-cut], IF_HZ, 4)
        assert gain_db(moved, reference) == pytest.approx(0.0, abs=0.01)


def test_window_that_does_not_fit():
    time = sim_time(1e-9)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.sin(time), IF_HZ, 4)


def test_period_average_removes_ripple():
    time = sim_time(3e-9)
    wave = 2.5e-3 + 1e-3 * np.sin(2 * math.pi * LO_HZ * time) + 0.5e-3 * np.sin(2 * math.pi * IF_HZ * time)
    assert period_average(time, wave, IF_HZ, 2) == pytest.approx(2.5e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        period_average(time, wave, IF_HZ, 10)


def test_settling_of_a_known_exponential():
    time = np.linspace(0, 400e-9, 40001)
    start = 10e-9
    wave = np.where(time < start, 0.0, 1.25 * (1 - np.exp(-(time - start) / 20e-9)))
    # within 5 mV of 1.25 V after tau * ln(1.25 / 0.005)
    expected = 20e-9 * math.log(1.25 / 5e-3)
    assert settling_time(time, wave, 1.25, 5e-3, start) == pytest.approx(expected, rel=0.01)


def test_settling_from_above_and_from_below_agree():
    time = np.linspace(0, 400e-9, 40001)
    rising = 1.0 - 0.2 * np.exp(-time / 30e-9)
    falling = 1.0 + 0.2 * np.exp(-time / 30e-9)
    assert settling_time(time, rising, 1.0, 2e-3, 0.0) == pytest.approx(settling_time(time, falling, 1.0, 2e-3, 0.0))


def test_unsettled_waveform_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        settling_time(time, time * 1e7, 0.5, 5e-3, 0.0)


def test_drifting_dc_does_not_leak_into_the_tone():
    # the follower's DC settles during the window; a 30 mV ramp must not move the IF amplitude
    time = sim_time(5e-9)
    tone = 0.0142 * np.sin(2 * math.pi * IF_HZ * time) + 0.085 * np.sin(2 * math.pi * LO_HZ * time)
    ramp = 0.03 * time / time[-1]
    drifting = tone_amplitude(time, tone + ramp + 0.5, IF_HZ, 4)
    assert drifting == pytest.approx(0.0142, rel=2e-3)
    assert tone_amplitude(time, tone + ramp, LO_HZ, 36) == pytest.approx(0.085, rel=5e-3)
