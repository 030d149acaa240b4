"""Wake-up time: core current within 2% and IF node DC within 5 mV of settled.

Both are averaged over whole IF periods first, because the LO ripple on them
is far larger than either band.
"""

import sys

import numpy as np

from tusmix.measure import IF_HZ, MeasureError, moving_period_average, period_average, settling_time
from tusmix.waveform import WaveformError, read_table, run_dir

EN_RISE_S = 10e-9
CURRENT_BAND = 0.02
VOLTAGE_BAND = 5e-3
SETTLED_PERIODS = 8


def wake_time(time, current, voltage, en_rise=EN_RISE_S):
    """Seconds from EN rising until both averages stay in their bands."""
    final_current = period_average(time, current, IF_HZ, SETTLED_PERIODS)
    final_voltage = period_average(time, voltage, IF_HZ, SETTLED_PERIODS)
    if final_current <= 0:
        raise MeasureError("no core current at the end of the run")

    # the average a little earlier must already be in band, or the run is too short
    earlier = time[-1] - 20e-9
    if abs(period_average(time, current, IF_HZ, SETTLED_PERIODS, earlier) - final_current) > CURRENT_BAND * final_current / 2 \
            or abs(period_average(time, voltage, IF_HZ, SETTLED_PERIODS, earlier) - final_voltage) > VOLTAGE_BAND / 2:
        raise MeasureError("still drifting at the end of the run")

    step = 1 / IF_HZ / 8
    ends, current_average = moving_period_average(time, current, IF_HZ, step)
    _, voltage_average = moving_period_average(time, voltage, IF_HZ, step)
    current_time = settling_time(ends, current_average, final_current, CURRENT_BAND * final_current, en_rise)
    voltage_time = settling_time(ends, voltage_average, final_voltage, VOLTAGE_BAND, en_rise)
    return max(current_time, voltage_time), final_current, final_voltage


def reference_lead(time, reference, load, supply, en_rise=EN_RISE_S):
    """Seconds by which the reference loop settles before the load header closes.

    The loop is settled once its emitter resistor's voltage stays within 2%
    of its final value, and the header is closed once VLOAD passes 90% of VDD.
    """
    final = reference[-1]
    if final <= 0:
        raise MeasureError("the reference loop carries no current at the end of the run")
    settled = en_rise + settling_time(time, reference, final, CURRENT_BAND * final, en_rise)
    closed = (time > en_rise) & (load > 0.9 * supply)
    if not closed.any():
        raise MeasureError("the load header never closed")
    return time[np.argmax(closed)] - settled


def main():
    try:
        table = read_table(run_dir() / "wakeup.txt", ["time", "v(x1.ifn)", "icore", "v(x1.xbias.er)", "v(x1.vload)", "v(vdd)"])
        wake, current, voltage = wake_time(table["time"], table["icore"], table["v(x1.ifn)"])
        lead = reference_lead(table["time"], table["v(x1.xbias.er)"], table["v(x1.vload)"], table["v(vdd)"])
    except (WaveformError, MeasureError) as error:
        print(f"post_wakeup: {error}", file=sys.stderr)
        return 1
    print(f"reference_lead_ns = {lead * 1e9:.2f}")
    print(f"t_wake_ns = {wake * 1e9:.2f}")
    print(f"icore_settled_ma = {current * 1e3:.4f}")
    print(f"vif_settled_v = {voltage:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
