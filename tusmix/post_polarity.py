"""Comparator decisions of the polarity bench, where only REF carries a tone."""

import sys

import numpy as np

from tusmix.measure import MeasureError, latched_decisions
from tusmix.waveform import WaveformError, read_table, report, run_dir

SETTLE_S = 30e-9
COLUMNS = ["time", "v(x1.pdi)", "v(x1.pdr)", "v(clk)", "v(cmp)", "v(vddl)"]


def figures(table):
    time = table["time"]
    threshold = 0.5 * float(np.median(table["v(vddl)"]))
    decisions = latched_decisions(time, table["v(clk)"], table["v(cmp)"], threshold, SETTLE_S)
    settled = time >= SETTLE_S
    return {
        "wrong_decisions": sum(decisions),
        "decisions": len(decisions),
        "pdr_above_pdi_mv": float(np.mean(table["v(x1.pdr)"][settled] - table["v(x1.pdi)"][settled])) * 1e3,
    }


def main():
    return report("post_polarity", lambda: figures(read_table(run_dir() / "polarity.txt", COLUMNS)),
                  (WaveformError, MeasureError))


if __name__ == "__main__":
    sys.exit(main())
