"""Comparator input offset from a slow differential ramp."""

import numpy as np


class OffsetError(RuntimeError):
    pass


def rising_edges(time, signal, level):
    """Times at which signal crosses level going up, linearly interpolated."""
    above = signal >= level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[starts], time[starts + 1]
    v0, v1 = signal[starts], signal[starts + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_decisions(time, diff, clock, decision):
    """The differential at each rising clock edge and the decision it gave.

    The differential is taken at the sampling edge itself. The decision is
    read just before the next rising edge, where the SAR logic reads it, so
    a glitch of the latch while it resolves does not count.
    """
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < 0.1:
        raise OffsetError(f"clock swings only {high - low:.3g} V")
    level = (low + high) / 2

    edges = rising_edges(time, clock, level)
    if len(edges) < 4:
        raise OffsetError(f"{len(edges)} rising clock edges, too few for a ramp")
    period = float(np.median(np.diff(edges)))

    # last edge needs a whole cycle after it to be read
    reads = np.append(edges[1:], edges[-1] + period) - 0.05 * period
    keep = reads <= time[-1]
    edges, reads = edges[keep], reads[keep]

    values = np.interp(reads, time, decision)
    unsettled = np.abs(values - level) < 0.25 * (high - low)
    if np.any(unsettled):
        first = reads[np.flatnonzero(unsettled)[0]]
        raise OffsetError(f"decision not at a logic level at {first * 1e9:.3f} ns")

    return np.interp(edges, time, diff), values > level


def find_offset(diff, ones, max_changes=3, window=0.2e-3):
    """Differential at which the decisions change from 0 to 1.

    diff is the differential at each sampling edge, in ramp order, and ones
    the decisions. A few toggles are allowed near the threshold, all within
    window volts, and the offset is then the mean of the change points.
    """
    diff = np.asarray(diff, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    if len(diff) != len(ones) or len(diff) < 2:
        raise OffsetError("need at least two decisions, each with its differential")
    if diff[-1] < diff[0]:
        diff, ones = diff[::-1], ones[::-1]

    changes = np.flatnonzero(ones[1:] != ones[:-1])
    if ones[0] or not ones[-1] or len(changes) == 0:
        raise OffsetError(
            f"no 0-to-1 change over {diff[0] * 1e3:.3f} to {diff[-1] * 1e3:.3f} mV "
            f"(first decision {int(ones[0])}, last {int(ones[-1])})")
    if len(changes) > max_changes:
        raise OffsetError(f"decision changes {len(changes)} times along the ramp")

    points = (diff[changes] + diff[changes + 1]) / 2
    if points.max() - points.min() > window:
        raise OffsetError(
            f"decision toggles from {points.min() * 1e3:.3f} to {points.max() * 1e3:.3f} mV")
    return float(points.mean())


def offset_from_table(table):
    diff, ones = sample_decisions(table["time"], table["diff"], table["clock"], table["decision"])
    return find_offset(diff, ones)
