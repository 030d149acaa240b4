"""Figures of the pdet bench from the tables its deck writes."""

import sys

import numpy as np

from tusmix.measure import IF_HZ, LO_HZ, MeasureError, harmonic_amplitude, period_average, settling_after
from tusmix.waveform import WaveformError, read_table, report, run_dir

# event times, as set in benches/pdet.sp
VDET_ON = 21e-9
STEP = 600e-9
DOWN = 1.2e-6
LO_RUN_END = 150e-9
STEP_DB = 0.5
SETTLE_V = 1e-3
WINDOW_PERIODS = 20


def figures(lo_table, step_table):
    lo_time = lo_table["time"]
    out_if = period_average(lo_time, lo_table["v(out_if)"], IF_HZ, WINDOW_PERIODS, LO_RUN_END)
    out_ref = period_average(lo_time, lo_table["v(out_ref)"], IF_HZ, WINDOW_PERIODS, LO_RUN_END)
    rectifier_if = harmonic_amplitude(lo_time, lo_table["v(xif.rb)"], IF_HZ, WINDOW_PERIODS)
    rectifier_lo = harmonic_amplitude(lo_time, lo_table["v(xif.rb)"], LO_HZ, WINDOW_PERIODS)

    time = step_table["time"]
    before, after, settle_up, settle_step = {}, {}, [], []
    for side in ("v(out_if)", "v(out_ref)"):
        before[side] = period_average(time, step_table[side], IF_HZ, WINDOW_PERIODS, STEP)
        after[side] = period_average(time, step_table[side], IF_HZ, WINDOW_PERIODS, DOWN)
        powerup = time < STEP
        settle_up.append(settling_after(time[powerup], step_table[side][powerup], VDET_ON, before[side], SETTLE_V))
        stepped = (time >= STEP - 1 / IF_HZ) & (time < DOWN)
        settle_step.append(settling_after(time[stepped], step_table[side][stepped], STEP, after[side], SETTLE_V))

    rise = [after[side] - before[side] for side in before]
    if min(rise) <= 0:
        raise MeasureError("OUT did not rise with the 0.5 dB step")
    offset = before["v(out_if)"] - before["v(out_ref)"]
    return {
        "out_if_v": out_if,
        "out_ref_v": out_ref,
        "rectifier_mv": rectifier_if * 1e3,
        "lo_residue_pct": 100 * rectifier_lo / rectifier_if,
        "lo_shift_mv": (out_if - out_ref - offset) * 1e3,
        "offset_mv": offset * 1e3,
        "slope_mv_db": float(np.mean(rise)) * 1e3 / STEP_DB,
        "settle_powerup_ns": max(settle_up) * 1e9,
        "settle_step_ns": max(settle_step) * 1e9,
    }


def main():
    folder = run_dir()

    def compute():
        lo_table = read_table(folder / "pdet_lo.txt", ("time", "v(out_if)", "v(out_ref)", "v(xif.rb)"))
        step_table = read_table(folder / "pdet_step.txt", ("time", "v(out_if)", "v(out_ref)"))
        return figures(lo_table, step_table)
    return report("post_pdet", compute, (WaveformError, MeasureError))


if __name__ == "__main__":
    sys.exit(main())
