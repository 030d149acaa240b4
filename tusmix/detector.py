"""Peak detector measurements on transient tables."""

import numpy as np

IF_HZ = 2.4e9
SAMPLES_PER_PERIOD = 64


class MeasurementError(ValueError):
    pass


def _uniform(time, values, start, stop, frequency):
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds no whole period")
    if start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the table ({time[0]:g} to {time[-1]:g} s)")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (SAMPLES_PER_PERIOD * frequency)
    return grid, np.interp(grid, time, values)


def window_mean(time, values, stop, periods=20, frequency=IF_HZ):
    """Mean over the whole IF periods that end at `stop`."""
    _, samples = _uniform(time, values, stop - periods / frequency, stop, frequency)
    return float(samples.mean())


def tone_amplitude(time, values, tone_hz, stop, periods=20, frequency=IF_HZ):
    """Amplitude of one tone over whole IF periods ending at `stop`.

    The tone must be a whole multiple of the IF, so that the window holds
    whole periods of both and no leakage reaches the other.
    """
    harmonic = tone_hz / frequency
    if abs(harmonic - round(harmonic)) > 1e-6:
        raise MeasurementError(f"{tone_hz:g} Hz is not a harmonic of {frequency:g} Hz")
    grid, samples = _uniform(time, values, stop - periods / frequency, stop, frequency)
    return float(2 * abs(np.mean(samples * np.exp(-2j * np.pi * tone_hz * grid))))


def period_average(time, values, start, stop, frequency=IF_HZ):
    """Running mean over one IF period, on a uniform grid from start to stop."""
    grid, samples = _uniform(time, values, start, stop, frequency)
    kernel = np.ones(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    running = np.convolve(samples, kernel, mode="valid")
    return grid[SAMPLES_PER_PERIOD - 1:], running


def settling_time(time, values, event, final, tolerance, frequency=IF_HZ):
    """Time from `event` until the period average stays within `tolerance` of `final`.

    `final` is the settled level taken by the caller from the end of the
    segment. The window runs from the event to the last sample; a level that
    is still outside the band at the end raises.
    """
    grid, running = period_average(time, values, event, time[-1], frequency)
    outside = np.nonzero(np.abs(running - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= len(running) - SAMPLES_PER_PERIOD:
        raise MeasurementError(f"still {abs(running[-1] - final) * 1e3:.2f} mV from its final value at the end")
    return float(grid[last + 1] - event)
