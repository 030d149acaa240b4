"""Comparator decisions at codes 0 and 31 against the measured IF and REF amplitudes.

A decision is wrong when CMP disagrees with the larger of the two amplitudes,
and a code whose IF amplitude lies within 1 dB of REF counts as an error too,
because the trim range must straddle the target with margin.
"""

import math
import sys

import numpy as np

from tusmix.measure import IF_HZ, LO_HZ, MeasureError, harmonic_amplitude, latched_decisions, period_average, tone_amplitude
from tusmix.waveform import WaveformError, read_table, report, run_dir

CODES = (0, 31)
MARGIN_DB = 1.0
SETTLE_S = 24e-9
COLUMNS = ["time", "v(if)", "v(ref)", "v(x1.pdi)", "v(x1.pdr)", "v(clk)", "v(cmp)", "v(vddl)", "v(x1.xpdi.rb)"]


def check_code(table):
    """Figures of one code's run."""
    time = table["time"]
    periods = int(math.floor((time[-1] - SETTLE_S) * IF_HZ))
    if_amplitude = tone_amplitude(time, table["v(if)"], IF_HZ, periods)
    ref_amplitude = tone_amplitude(time, table["v(ref)"], IF_HZ, periods)
    threshold = 0.5 * float(np.median(table["v(vddl)"]))
    decisions = latched_decisions(time, table["v(clk)"], table["v(cmp)"], threshold, SETTLE_S)

    expected = if_amplitude > ref_amplitude
    errors = sum(decision != expected for decision in decisions)
    distance_db = 20 * math.log10(if_amplitude / ref_amplitude)
    if abs(distance_db) < MARGIN_DB:
        errors += 1

    rectifier = table["v(x1.xpdi.rb)"]
    residue = harmonic_amplitude(time, rectifier, LO_HZ, periods) / harmonic_amplitude(time, rectifier, IF_HZ, periods)
    return {
        "errors": errors,
        "decisions": len(decisions),
        "if_mv": if_amplitude * 1e3,
        "ref_mv": ref_amplitude * 1e3,
        "distance_db": distance_db,
        "pdi_v": period_average(time, table["v(x1.pdi)"], IF_HZ, periods),
        "pdr_v": period_average(time, table["v(x1.pdr)"], IF_HZ, periods),
        "lo_residue_pct": residue * 100,
    }


def summarise(by_code):
    low, high = by_code[CODES[0]], by_code[CODES[1]]
    span_db = 20 * math.log10(high["if_mv"] / low["if_mv"])
    if abs(span_db) < 0.1:
        raise MeasureError("codes 0 and 31 give the same IF amplitude")
    figures = {"decision_errors": sum(figures["errors"] for figures in by_code.values())}
    for code, code_figures in by_code.items():
        for name in ("if_mv", "ref_mv", "distance_db", "pdi_v", "pdr_v", "decisions"):
            figures[f"{name}_code{code}"] = code_figures[name]
    # code 0 must read below REF and code 31 above it, each by the margin
    figures["margin_db_code0"] = -low["distance_db"]
    figures["margin_db_code31"] = high["distance_db"]
    figures["detector_slope_mv_db"] = (high["pdi_v"] - low["pdi_v"]) * 1e3 / span_db
    figures["lo_residue_pct"] = max(code_figures["lo_residue_pct"] for code_figures in by_code.values())
    return figures


def main():
    def compute():
        return summarise({code: check_code(read_table(run_dir() / f"calcheck_{code}.txt", COLUMNS)) for code in CODES})
    return report("post_calcheck", compute, (WaveformError, MeasureError))


if __name__ == "__main__":
    sys.exit(main())
