"""Decisions of the refstep bench against the IF and REF amplitudes around each."""

import math

import numpy as np

from tusmix.measure import IF_HZ, MeasureError, rising_edges, tone_amplitude

# event times, as set in benches/refstep.sp
FIRST_EDGE = 24e-9
SECOND_EDGE = 44e-9
STEP = 26e-9
# CMP is read at the end of the clock's high half, where the output latch
# holds what the SAR takes at the next edge; at slow, -20 C, a 7 mV input
# takes over 5 ns to regenerate
READ_AFTER = 9.5e-9
WINDOW_PERIODS = 16


def window_amplitude(time, value, end):
    keep = time <= end + 1e-15
    return tone_amplitude(time[keep], value[keep], IF_HZ, WINDOW_PERIODS)


def figures(table):
    time = table["time"]
    threshold = 0.5 * float(np.median(table["v(vddl)"]))
    edges = rising_edges(time, table["v(clk)"], threshold)
    found = [edge for edge in edges if abs(edge - FIRST_EDGE) < 1e-9 or abs(edge - SECOND_EDGE) < 1e-9]
    if len(found) != 2 or time[-1] < SECOND_EDGE + READ_AFTER:
        raise MeasureError("the run does not hold both decision edges and their reads")

    result = {"errors": 0}
    for name, edge in zip(("below", "above"), found):
        if_amplitude = window_amplitude(time, table["v(if)"], edge)
        ref_amplitude = window_amplitude(time, table["v(ref)"], edge)
        if edge > STEP and edge - WINDOW_PERIODS / IF_HZ < STEP:
            raise MeasureError("the REF window reaches across the step")
        decision = float(np.interp(edge + READ_AFTER, time, table["v(cmp)"])) > threshold
        distance = 20 * math.log10(ref_amplitude / if_amplitude)
        result[f"ref_{name}_db"] = distance
        result[f"cmp_{name}"] = int(decision)
        # CMP must read 1 exactly when the IF lies above REF
        result["errors"] += int(decision != (if_amplitude > ref_amplitude))
    return result
