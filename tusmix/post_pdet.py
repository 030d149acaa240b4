"""Figures of the pdet bench from the tables its deck writes."""

import sys

import numpy as np

from tusmix.detector import IF_HZ, MeasurementError, settling_time, tone_amplitude, window_mean
from tusmix.waveform import WaveformError, read_table, report, run_dir

# event times, as set in benches/pdet.sp
VDET_ON = 21e-9
STEP = 600e-9
DOWN = 1.2e-6
LO_RUN_END = 150e-9
STEP_DB = 0.5
SETTLE_V = 1e-3


def figures(lo_table, step_table):
    out_if = window_mean(lo_table["time"], lo_table["v(out_if)"], LO_RUN_END)
    out_ref = window_mean(lo_table["time"], lo_table["v(out_ref)"], LO_RUN_END)
    rectifier_if = tone_amplitude(lo_table["time"], lo_table["v(xif.rb)"], IF_HZ, LO_RUN_END)
    rectifier_lo = tone_amplitude(lo_table["time"], lo_table["v(xif.rb)"], 9 * IF_HZ, LO_RUN_END)

    time = step_table["time"]
    before, after, settle_up, settle_step = {}, {}, [], []
    for side in ("v(out_if)", "v(out_ref)"):
        before[side] = window_mean(time, step_table[side], STEP)
        after[side] = window_mean(time, step_table[side], DOWN)
        powerup = time < STEP
        settle_up.append(settling_time(time[powerup], step_table[side][powerup], VDET_ON, before[side], SETTLE_V))
        stepped = (time >= STEP - 1 / IF_HZ) & (time < DOWN)
        settle_step.append(settling_time(time[stepped], step_table[side][stepped], STEP, after[side], SETTLE_V))

    rise = [after[side] - before[side] for side in before]
    if min(rise) <= 0:
        raise MeasurementError("OUT did not rise with the 0.5 dB step")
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
    return report("post_pdet", compute, (WaveformError, MeasurementError))


if __name__ == "__main__":
    sys.exit(main())
