import numpy as np
import pytest

from tusmix import post_pdet_offset
from tusmix.measure import IF_HZ, MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def table(offset_if, offset_ref, stop=120e-9, tau=5e-9):
    steps = np.random.default_rng(7).uniform(0.5, 1.5, int(1.2 * stop / 10e-12)) * 10e-12
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    rise = 1 - np.exp(-time / tau)
    return {
        "time": time,
        "v(out_if)": (0.25 + offset_if) * rise + 1e-3 * np.sin(2 * np.pi * IF_HZ * time),
        "v(out_ref)": (0.25 + offset_ref) * rise + 1e-3 * np.sin(2 * np.pi * IF_HZ * time + 1.3),
    }


@pytest.mark.parametrize("offsets, expected", [((2.5e-3, 0.0), 2.5), ((0.0, 2.5e-3), -2.5), ((1e-3, 4e-3), -3.0)])
def test_offset_of_known_levels(offsets, expected):
    assert post_pdet_offset.figures(table(*offsets))["offset_mv"] == pytest.approx(expected, abs=0.01)


def test_offset_still_moving_fails():
    with pytest.raises(MeasureError):
        post_pdet_offset.figures(table(10e-3, 0.0, tau=60e-9))


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_pdet_offset.main() == 1
    assert "no waveform file" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "pdet_offset.txt").write_text((CASES / "pdet_offset_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_pdet_offset.main() == 1
    assert "pdet_offset.txt" in capsys.readouterr().err
