"""Measurements on transient waveforms of the macro."""

import math

import numpy as np

IF_HZ = 2.4e9
LO_HZ = 21.6e9


class MeasureError(RuntimeError):
    pass


def whole_periods(time, frequency, periods):
    """Start and end time of the last `periods` whole periods of the waveform."""
    end = float(time[-1])
    start = end - periods / frequency
    if periods < 1 or start < float(time[0]) - 1e-18:
        raise MeasureError(f"{periods} periods of {frequency:g} Hz do not fit in the waveform")
    return start, end


def resample(time, value, start, end, points):
    """Uniform samples over [start, end), by linear interpolation."""
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    grid = start + (end - start) * np.arange(points) / points
    return np.interp(grid, time, np.asarray(value, dtype=float))


def periods_spectrum(time, value, frequency, periods, points_per_period=256):
    """DFT over exactly `periods` whole periods of `frequency`, and its point count.

    Every tone at a whole multiple of frequency / periods lands in its own bin.
    A slow drift of the DC level would still leak into the bins, so a straight
    line through the means of the single periods is taken off first; a tone at
    a multiple of `frequency` has zero mean over each period and is untouched.
    """
    start, end = whole_periods(time, frequency, periods)
    points = periods * points_per_period
    samples = resample(time, value, start, end, points)
    means = samples.reshape(periods, points_per_period).mean(axis=1)
    if periods > 1:
        centres = np.arange(periods) + 0.5
        slope, offset = np.polyfit(centres, means, 1)
        samples = samples - (offset + slope * np.arange(points) / points_per_period)
    return np.fft.rfft(samples), points


def tone_amplitude(time, value, frequency, periods, points_per_period=256):
    """Amplitude of one tone by a coherent DFT over whole periods of it."""
    spectrum, points = periods_spectrum(time, value, frequency, periods, points_per_period)
    return 2.0 * abs(spectrum[periods]) / points


def harmonic_amplitude(time, value, tone, periods, fundamental=IF_HZ, points_per_period=256):
    """Amplitude of a harmonic of `fundamental` over the last `periods` whole periods of the fundamental.

    The drift is taken off over periods of the fundamental, never of the
    harmonic, because the fundamental has no zero mean over a harmonic's period.
    """
    harmonic = tone / fundamental
    if round(harmonic) < 1 or abs(harmonic - round(harmonic)) > 1e-6:
        raise MeasureError(f"{tone:g} Hz is not a harmonic of {fundamental:g} Hz")
    if 2 * round(harmonic) >= points_per_period:
        raise MeasureError(f"{points_per_period} points a period cannot hold harmonic {round(harmonic)}")
    spectrum, points = periods_spectrum(time, value, fundamental, periods, points_per_period)
    return 2.0 * abs(spectrum[periods * round(harmonic)]) / points


def period_average(time, value, frequency, periods=1, end=None):
    """Mean of the waveform over whole periods, ending at `end` (default: the last sample)."""
    time = np.asarray(time, dtype=float)
    if end is None:
        end = float(time[-1])
    start = end - periods / frequency
    if start < time[0] - 1e-18 or end > time[-1] + 1e-18:
        raise MeasureError("averaging window lies outside the waveform")
    points = periods * 512
    return float(np.mean(resample(time, value, start, end, points)))


def moving_period_average(time, value, frequency, step):
    """Averages over one whole period, the window ending at every multiple of `step`.

    Returns the window end times and the averages.
    """
    period = 1.0 / frequency
    ends = np.arange(time[0] + period, time[-1] + 1e-18, step)
    averages = np.array([period_average(time, value, frequency, 1, end) for end in ends])
    return ends, averages


def running_period_average(time, value, start, end, frequency=IF_HZ, points_per_period=64):
    """Mean over one period, sliding along a uniform grid of the whole periods from `start` to `end`.

    Returns the window end times and the means.
    """
    periods = int(np.floor((end - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError(f"window {start:g} to {end:g} s holds no whole period")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    points = periods * points_per_period
    grid = start + np.arange(points) / (points_per_period * frequency)
    samples = resample(time, value, start, stop, points)
    running = np.convolve(samples, np.ones(points_per_period) / points_per_period, mode="valid")
    return grid[points_per_period - 1:], running


def settling_after(time, value, event, final, tolerance, frequency=IF_HZ, points_per_period=64):
    """Time from `event` until the one-period mean stays within `tolerance` of `final`.

    `final` is the settled level, taken by the caller from the end of the
    segment. A mean still outside the band in the last period fails.
    """
    ends, running = running_period_average(time, value, event, time[-1], frequency, points_per_period)
    outside = np.nonzero(np.abs(running - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= len(running) - points_per_period:
        raise MeasureError(f"still {abs(running[-1] - final) * 1e3:.2f} mV from its final value at the end")
    return float(ends[last + 1] - event)


def gain_db(if_amplitude, source_amplitude):
    """Conversion gain into a load four times the source resistance.

    With 200 ohm at the IF port and a 50 ohm source, delivered over available
    power is (V_IF^2 / 2 / 200) / (V_S^2 / 8 / 50) = (V_IF / V_S)^2.
    """
    if source_amplitude <= 0 or if_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20.0 * math.log10(if_amplitude / source_amplitude)


def source_amplitude(power_dbm, resistance=50.0):
    """Open-circuit amplitude of a source that makes `power_dbm` available."""
    power = 1e-3 * 10.0 ** (power_dbm / 10.0)
    return math.sqrt(8.0 * resistance * power)


def settling_time(time, value, final, tolerance, start):
    """Time from `start` until `value` stays within `tolerance` of `final`.

    Fails if the waveform is outside the band at its last sample.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    outside = np.abs(value - final) > tolerance
    if outside[-1]:
        raise MeasureError("the waveform has not settled by its end")
    after = time >= start
    if not np.any(after):
        raise MeasureError("no samples after the start time")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    return float(time[late[-1] + 1] - start) if late[-1] + 1 < time.size else float(time[-1] - start)


def rising_edges(time, clock, threshold):
    """Times at which the clock rises through the threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def latched_decisions(time, clock, output, threshold, start, read_before=0.5e-9):
    """The comparator output as the logic reads it on each rising clock edge.

    A decision made on one rising edge is read just before the next one, so
    every pair of edges after `start` gives one decision.
    """
    edges = rising_edges(time, clock, threshold)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError("fewer than two rising clock edges after the start")
    reads = np.interp(edges[1:] - read_before, time, output)
    return [bool(value > threshold) for value in reads]


def pad_amplitude(source, load_ohms, source_ohms=50.0):
    """Amplitude on a pad that a source of `source` open-circuit volts drives through its resistance."""
    return source * load_ohms / (load_ohms + source_ohms)
