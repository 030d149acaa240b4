import re
from pathlib import Path

import pytest

from tusmix.measure import pad_amplitude, source_amplitude

TARGET = 35.6e-3


def deck_reference():
    text = Path("benches/calcheck.sp").read_text()
    value = re.search(r"^\.param vref_source=([0-9.]+)m", text, re.M)
    assert value, "calcheck.sp sets no vref_source"
    return float(value.group(1)) * 1e-3


def test_unterminated_pad_is_near_the_target():
    # the first detector resistor of at least 1 kohm is the pad's only load
    source = deck_reference()
    assert pad_amplitude(source, 1e3) == pytest.approx(TARGET, rel=0.05)
    assert pad_amplitude(source, 1e6) == pytest.approx(TARGET, rel=0.02)


def test_a_terminated_pad_would_be_caught():
    # a 50 ohm termination halves the pad level, the error the plan once made
    assert pad_amplitude(deck_reference(), 50.0) < 0.55 * TARGET


def test_reference_power_reading():
    # 35.6 mV open circuit is about -25 dBm available from 50 ohm
    assert source_amplitude(-25.0) == pytest.approx(35.6e-3, rel=0.01)
