import numpy as np
import pytest

from tusmix import post_pdet
from tusmix.measure import IF_HZ, LO_HZ, MeasureError, harmonic_amplitude, period_average, settling_after

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def uneven_time(stop, step=2e-12, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * stop / step)) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# tones and windows
def test_tone_amplitudes_of_if_and_lo():
    time = uneven_time(40 / IF_HZ)
    wave = 0.85 + 0.18 * np.sin(2 * np.pi * IF_HZ * time + 0.3) + 0.002 * np.sin(2 * np.pi * 9 * IF_HZ * time + 1.0)
    assert harmonic_amplitude(time, wave, IF_HZ, 20) == pytest.approx(0.18, rel=1e-3)
    assert harmonic_amplitude(time, wave, LO_HZ, 20) == pytest.approx(0.002, rel=0.03)


def test_tone_off_the_if_grid_fails():
    time = uneven_time(30 / IF_HZ)
    with pytest.raises(MeasureError):
        harmonic_amplitude(time, np.sin(2 * np.pi * 2.5e9 * time), 2.5e9, 20)


def test_window_mean_removes_the_ripple():
    time = uneven_time(30 / IF_HZ)
    wave = 0.25 + 0.004 * np.sin(2 * np.pi * IF_HZ * time)
    assert period_average(time, wave, IF_HZ, 20, 30 / IF_HZ) == pytest.approx(0.25, abs=2e-6)


def test_window_outside_the_table_fails():
    time = uneven_time(10 / IF_HZ)
    with pytest.raises(MeasureError):
        period_average(time, np.zeros_like(time), IF_HZ, 20, 10 / IF_HZ)


# settling
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(sign):
    time = np.arange(0, 400e-9, 5e-12)
    event, tau = 50e-9, 20e-9
    wave = 0.25 + 0.002 * np.sin(2 * np.pi * IF_HZ * time)
    wave = wave + sign * 0.05 * np.exp(-np.clip(time - event, 0, None) / tau)
    expected = tau * np.log(50)
    assert settling_after(time, wave, event, 0.25, 1e-3) == pytest.approx(expected, rel=0.02)


def test_level_that_never_settles_fails():
    time = np.arange(0, 200e-9, 5e-12)
    wave = 0.25 + 0.05 * np.exp(-time / 200e-9)
    with pytest.raises(MeasureError):
        settling_after(time, wave, 10e-9, 0.25, 1e-3)


# the bench's figures from made-up tables
def level(time, start, stop, tau, event):
    return stop + (start - stop) * np.exp(-np.clip(time - event, 0, None) / tau)


def make_tables(tau_if, tau_ref, offset=2e-3, slope=20e-3):
    lo_time = uneven_time(post_pdet.LO_RUN_END)
    lo = {
        "time": lo_time,
        "v(out_if)": 0.27 + offset + 0.002 * np.sin(2 * np.pi * IF_HZ * lo_time),
        "v(out_ref)": 0.27 + 0.002 * np.sin(2 * np.pi * IF_HZ * lo_time),
        "v(xif.rb)": 0.85 + 0.18 * np.sin(2 * np.pi * IF_HZ * lo_time) + 0.0036 * np.sin(2 * np.pi * 9 * IF_HZ * lo_time),
    }
    time = np.arange(0, 1.3e-6, 10e-12)
    step = {"time": time}
    for side, tau, shift in (("v(out_if)", tau_if, offset), ("v(out_ref)", tau_ref, 0.0)):
        rise = level(time, 0.0, 0.27 + shift, tau, post_pdet.VDET_ON)
        stepped = level(time, 0.0, slope * post_pdet.STEP_DB, tau, post_pdet.STEP) * (time >= post_pdet.STEP)
        step[side] = rise + stepped + 0.002 * np.sin(2 * np.pi * IF_HZ * time)
    return lo, step


def test_figures_of_known_tables():
    lo, step = make_tables(10e-9, 10e-9)
    values = post_pdet.figures(lo, step)
    assert values["offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["slope_mv_db"] == pytest.approx(20.0, rel=0.01)
    assert values["lo_residue_pct"] == pytest.approx(2.0, rel=0.03)
    assert values["rectifier_mv"] == pytest.approx(180.0, rel=1e-3)
    assert values["out_if_v"] == pytest.approx(0.272, abs=1e-5)
    assert values["lo_shift_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("taus", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_settling_takes_the_slower_side(taus):
    lo, step = make_tables(*taus)
    values = post_pdet.figures(lo, step)
    assert values["settle_powerup_ns"] == pytest.approx(30 * np.log(270), rel=0.03)
    assert values["settle_step_ns"] == pytest.approx(30 * np.log(10), rel=0.05)


def test_falling_step_fails():
    lo, step = make_tables(10e-9, 10e-9, slope=-20e-3)
    with pytest.raises(MeasureError):
        post_pdet.figures(lo, step)


# missing and garbled input
def test_missing_tables_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_pdet.main() == 1
    assert "no waveform file" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "pdet_lo.txt").write_text((CASES / "pdet_lo_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_pdet.main() == 1
    assert "pdet_lo.txt" in capsys.readouterr().err
