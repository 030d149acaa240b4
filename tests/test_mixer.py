import math

import numpy as np
import pytest

from tusmix.measure import MeasureError, source_amplitude
from tusmix.post_mixer import measure

IF_HZ = 2.4e9
LO_HZ = 21.6e9


def table(if_amplitude, growth=0.0):
    time = np.arange(0, 12.5e-9, 1e-12)
    envelope = if_amplitude * (1 + growth * time / time[-1])
    return {
        "time": time,
        "v(if)": envelope * np.sin(2 * math.pi * IF_HZ * time) + 0.03 * np.sin(2 * math.pi * LO_HZ * time)
        + 0.01 * if_amplitude * np.sin(4 * math.pi * IF_HZ * time) + 0.1 * if_amplitude * np.cos(6 * math.pi * IF_HZ * time),
        "v(vdd)": np.full_like(time, 2.5),
        "v(vddl)": np.full_like(time, 1.2),
        "i(vdd)": -4e-3 + 1e-3 * np.sin(2 * math.pi * LO_HZ * time),
        "i(vddl)": np.full_like(time, -10e-6),
        "iq1": 1e-3 + 0.5e-3 * np.sin(2 * math.pi * LO_HZ * time),
        "iqa": np.full_like(time, 1.2e-3),
        "iload": np.full_like(time, 1.3e-3) + 0.2e-3 * np.sin(2 * math.pi * LO_HZ * time),
        "ifollow": np.full_like(time, 1.1e-3),
        "vifn": np.full_like(time, 1.2) + 0.08 * np.sin(2 * math.pi * LO_HZ * time),
    }


def test_known_gain_power_and_currents():
    figures = measure(table(2 * source_amplitude(-40)))
    assert figures["gain_db"] == pytest.approx(6.02, abs=0.02)
    assert figures["power_mw"] == pytest.approx(2.5 * 4 + 1.2 * 0.01, rel=1e-3)
    assert figures["iq1_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["iq1_programmed_ma"] == pytest.approx(1.2, rel=1e-3)
    assert figures["load_ma"] == pytest.approx(1.3, rel=1e-3)
    assert figures["follower_ma"] == pytest.approx(1.1, rel=1e-3)
    assert figures["ifn_dc_v"] == pytest.approx(1.2, rel=1e-3)
    assert figures["lo_at_if_mv"] == pytest.approx(30.0, rel=1e-2)
    assert figures["if_h2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["if_h3_dbc"] == pytest.approx(-20.0, abs=0.05)


def test_gain_at_another_power():
    figures = measure(table(source_amplitude(-32)), rf_dbm=-32)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.02)


def test_unsettled_amplitude_fails():
    with pytest.raises(MeasureError, match="moves"):
        measure(table(source_amplitude(-40), growth=0.2))
