"""Pair offset of the detectors from the table that benches/pdet_offset.sp writes."""

import sys

from tusmix.measure import IF_HZ, MeasureError, period_average
from tusmix.waveform import WaveformError, read_table, report, run_dir

WINDOW_PERIODS = 20
SETTLED_V = 0.1e-3


def figures(table):
    time = table["time"]
    difference = table["v(out_if)"] - table["v(out_ref)"]
    last = period_average(time, difference, IF_HZ, WINDOW_PERIODS)
    before = period_average(time, difference, IF_HZ, WINDOW_PERIODS, time[-1] - WINDOW_PERIODS / IF_HZ)

    # a run too short for the slowest sample must fail, not report a moving value
    if abs(last - before) > SETTLED_V:
        raise MeasureError(f"offset still moving by {abs(last - before) * 1e3:.3f} mV over the last {WINDOW_PERIODS} periods")
    return {"offset_mv": last * 1e3}


def main():
    def compute():
        return figures(read_table(run_dir() / "pdet_offset.txt", ("time", "v(out_if)", "v(out_ref)")))
    return report("post_pdet_offset", compute, (WaveformError, MeasureError))


if __name__ == "__main__":
    sys.exit(main())
