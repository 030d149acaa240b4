import math

import numpy as np
import pytest

from tusmix.post_noise import BOLTZMANN, estimate
from tusmix.waveform import WaveformError

KELVIN = 300.15
SOURCE = 4 * BOLTZMANN * KELVIN * 50.0
FREQUENCY = np.array([2.4e9, 24e9])


def tables(rf_factor, if_output, gain_24, z_24, z_2g4):
    noise = {"frequency": FREQUENCY, "onoise_spectrum": np.array([if_output, 0.0]),
             "inoise_spectrum": np.array([0.0, math.sqrt(rf_factor * SOURCE)])}
    return noise, {"frequency": FREQUENCY, "h": np.array([0.0, gain_24])}, \
        {"frequency": FREQUENCY, "z": np.array([z_2g4, z_24])}


def test_noiseless_if_node_gives_the_switching_factor():
    figures = estimate(*tables(2.0, 0.0, 5.0, 50.0, 500.0), KELVIN)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2.0 * math.pi ** 2 / 2), abs=1e-6)
    assert figures["nf_rf_stage_db"] == pytest.approx(3.01, abs=0.01)


def test_if_node_noise_is_referred_by_the_conversion_gain():
    # gm 0.1 S, Z_IF 500 ohm, conversion 50/pi; output noise equal to the referred source noise adds 1
    conversion = 0.1 * 500 / math.pi
    figures = estimate(*tables(1.0, conversion * math.sqrt(SOURCE), 5.0, 50.0, 500.0), KELVIN)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 2 + 1), abs=1e-6)
    assert figures["conversion_gain_estimate_db"] == pytest.approx(20 * math.log10(conversion), abs=1e-6)
    doubled = estimate(*tables(1.0, conversion * math.sqrt(SOURCE), 10.0, 50.0, 500.0), KELVIN)
    assert doubled["if_node_share"] == pytest.approx(figures["if_node_share"] / (4 - 3 * figures["if_node_share"]))


def test_missing_frequency_fails():
    noise, transfer, impedance = tables(2.0, 0.0, 5.0, 50.0, 500.0)
    transfer["frequency"] = np.array([2.4e9, 12e9])
    with pytest.raises(WaveformError):
        estimate(noise, transfer, impedance, KELVIN)
