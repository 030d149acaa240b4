"""Input 1 dB compression point from the compression bench's power steps."""

import sys

import numpy as np

from tusmix.measure import IF_HZ, MeasureError, gain_db, source_amplitude, tone_amplitude
from tusmix.waveform import WaveformError, read_table, run_dir

POWERS_DBM = (-40, -28, -26, -24, -22, -20)


def p1db(powers, gains):
    """Input power where the gain first falls 1 dB below the gain at the lowest power.

    Interpolated linearly in dB between the steps around the crossing.
    """
    order = np.argsort(powers)
    powers = np.asarray(powers, dtype=float)[order]
    gains = np.asarray(gains, dtype=float)[order]
    drop = gains[0] - gains - 1.0
    beyond = np.nonzero(drop >= 0)[0]
    if beyond.size == 0:
        raise MeasureError(f"gain falls only {gains[0] - gains.min():.2f} dB up to {powers[-1]:g} dBm")
    last = beyond[0]
    if last == 0:
        raise MeasureError("compressed at the lowest power")
    share = -drop[last - 1] / (drop[last] - drop[last - 1])
    return powers[last - 1] + share * (powers[last] - powers[last - 1])


def main():
    gains = []
    try:
        for power in POWERS_DBM:
            table = read_table(run_dir() / f"compression_{power}.txt", ["time", "v(if)"])
            amplitude = tone_amplitude(table["time"], table["v(if)"], IF_HZ, 4)
            gains.append(gain_db(amplitude, source_amplitude(power)))
        point = p1db(POWERS_DBM, gains)
    except (WaveformError, MeasureError) as error:
        print(f"post_compression: {error}", file=sys.stderr)
        return 1
    for power, gain in zip(POWERS_DBM, gains):
        print(f"gain_{abs(power)}dbm_db = {gain:.3f}")
    print(f"p1db_dbm = {point:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
