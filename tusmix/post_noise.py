"""SSB noise figure estimate from the noise bench's small-signal runs.

The LO is off, so the mixer is a cascode amplifier here. A 50% duty switch
passes the RF band with a weight of 1/pi^2 and folds noise from its odd
harmonic bands and from the IF band with a total weight of 1/2, so the RF
stage's noise factor is scaled by pi^2/2. The IF node's own noise at 2.4 GHz
is referred to the source by the conversion gain gm(24 GHz) Z_IF(2.4 GHz)/pi.
"""

import math
import os
import sys

from tusmix.waveform import WaveformError, read_table, report, run_dir

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0
SWITCHING_FACTOR = math.pi ** 2 / 2


def at(table, column, frequency):
    for value, freq in zip(table[column], table["frequency"]):
        if abs(freq - frequency) < 1e3:
            return value
    raise WaveformError(f"no {column} at {frequency:g} Hz")


def estimate(noise, transfer, impedance, kelvin):
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    rf_factor = at(noise, "inoise_spectrum", 24e9) ** 2 / source
    transconductance = at(transfer, "h", 24e9) / at(impedance, "z", 24e9)
    conversion = transconductance * at(impedance, "z", 2.4e9) / math.pi
    if_factor = at(noise, "onoise_spectrum", 2.4e9) ** 2 / (conversion ** 2 * source)
    total = SWITCHING_FACTOR * rf_factor + if_factor
    return {
        "nf_db": 10 * math.log10(total),
        "nf_rf_stage_db": 10 * math.log10(rf_factor),
        "conversion_gain_estimate_db": 20 * math.log10(conversion),
        "if_node_share": if_factor / total,
    }


def main():
    def compute():
        folder = run_dir()
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        return estimate(read_table(folder / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"]),
                        read_table(folder / "transfer.txt", ["frequency", "h"]),
                        read_table(folder / "impedance.txt", ["frequency", "z"]), kelvin)
    return report("post_noise", compute, (WaveformError, KeyError, ValueError, ZeroDivisionError))


if __name__ == "__main__":
    sys.exit(main())
