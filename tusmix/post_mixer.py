"""Gain, power and Q1 current of the mixer bench."""

import sys
from pathlib import Path

from tusmix.measure import (IF_HZ, LO_HZ, MeasureError, gain_db, harmonic_amplitude, period_average,
                            source_amplitude, tone_amplitude)
from tusmix.waveform import WaveformError, read_table, report, run_dir

RF_DBM = -40.0
COLUMNS = ["time", "v(if)", "v(vdd)", "v(vddl)", "i(vdd)", "i(vddl)", "iq1", "iqa", "iload", "ifollow", "vifn"]
PERIODS = 4
SETTLED_DB = 0.05


def measure(table, rf_dbm=RF_DBM):
    time = table["time"]
    amplitude = tone_amplitude(time, table["v(if)"], IF_HZ, PERIODS)

    # the window before must agree, or the run has not settled
    earlier = time < time[-1] - PERIODS / IF_HZ + 1e-15
    before = tone_amplitude(time[earlier], table["v(if)"][earlier], IF_HZ, PERIODS)
    drift = abs(gain_db(amplitude, before))
    if drift > SETTLED_DB:
        raise MeasureError(f"IF amplitude still moves by {drift:.3f} dB between the last two windows")

    power = period_average(time, -(table["v(vdd)"] * table["i(vdd)"] + table["v(vddl)"] * table["i(vddl)"]),
                           IF_HZ, PERIODS)
    return {
        "gain_db": gain_db(amplitude, source_amplitude(rf_dbm)),
        "power_mw": power * 1e3,
        "iq1_ma": period_average(time, table["iq1"], IF_HZ, PERIODS) * 1e3,
        "iq1_programmed_ma": period_average(time, table["iqa"], IF_HZ, PERIODS) * 1e3,
        "load_ma": period_average(time, table["iload"], IF_HZ, PERIODS) * 1e3,
        "follower_ma": period_average(time, table["ifollow"], IF_HZ, PERIODS) * 1e3,
        "ifn_dc_v": period_average(time, table["vifn"], IF_HZ, PERIODS),
        "lo_at_if_mv": harmonic_amplitude(time, table["v(if)"], LO_HZ, PERIODS) * 1e3,
        "if_h2_dbc": gain_db(harmonic_amplitude(time, table["v(if)"], 2 * IF_HZ, PERIODS), amplitude),
        "if_h3_dbc": gain_db(harmonic_amplitude(time, table["v(if)"], 3 * IF_HZ, PERIODS), amplitude),
    }


def measure_run(folder, rf_dbm=RF_DBM):
    """Figures of the mixer.txt that one run of the mixer or core deck wrote in `folder`."""
    return measure(read_table(Path(folder) / "mixer.txt", COLUMNS), rf_dbm)


def main():
    return report("post_mixer", lambda: measure_run(run_dir()), (WaveformError, MeasureError))


if __name__ == "__main__":
    sys.exit(main())
