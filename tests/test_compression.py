import math

import pytest

from tusmix.measure import MeasureError
from tusmix.post_compression import POWERS_DBM, p1db


def soft_limiter(power_dbm, p1db_dbm):
    # gain falls as 10 log(1 + P / knee), 1 dB down at p1db_dbm
    knee = 10 ** (p1db_dbm / 10) / (10 ** 0.1 - 1)
    return 7.0 - 10 * math.log10(1 + 10 ** (power_dbm / 10) / knee)


POWERS = [-40, -32, -28, -26, -24, -22, -20, -18]


def test_known_compression_point():
    gains = [soft_limiter(power, -25.0) for power in POWERS]
    assert p1db(POWERS, gains) == pytest.approx(-25.0, abs=0.3)


def test_known_compression_point_at_the_bench_steps():
    for point in (-25.0, -23.0):
        gains = [soft_limiter(power, point) for power in POWERS_DBM]
        assert p1db(POWERS_DBM, gains) == pytest.approx(point, abs=0.3)


def test_steps_in_any_order():
    gains = [soft_limiter(power, -23.0) for power in POWERS]
    assert p1db(POWERS[::-1], gains[::-1]) == pytest.approx(p1db(POWERS, gains))


def test_expansion_then_compression_takes_the_drop():
    gains = [7.0, 7.3, 7.2, 6.9, 6.4, 5.8, 5.0, 4.0]
    # 1 dB below 7.0 is 6.0, crossed between -24 (6.4) and -22 (5.8)
    assert p1db(POWERS, gains) == pytest.approx(-24 + 2 * 0.4 / 0.6, abs=0.01)


def test_no_compression_in_range_fails():
    with pytest.raises(MeasureError):
        p1db(POWERS, [7.0] * len(POWERS))
