"""Behavioural model of the macro: gain against code, compression, noise and the calibration loop."""

import math
from dataclasses import dataclass, field

import numpy as np

from tusmix.measure import source_amplitude

CODES = tuple(range(32))
FIT_CODES = (0, 8, 24, 31)
FIT_DBM = -40.0
CAL_DBM = -32.0
CAL_CODE = 16
REF_MV = 35.6


class ModelError(ValueError):
    pass


@dataclass
class Detector:
    """The detector pair and the comparator, as seen by the search.

    Both detectors answer with slope_mv_db per dB of input around 35.6 mV. The
    LO left at the IF detector's rectifier raises its output by lo_shift_mv.
    offset_mv is the IF side less the REF side with equal tones, from the
    pair's mismatch, and comparator_mv the comparator's own input offset.
    """
    slope_mv_db: float
    lo_shift_mv: float = 0.0
    offset_mv: float = 0.0
    comparator_mv: float = 0.0

    def __post_init__(self):
        if not self.slope_mv_db > 0:
            raise ModelError(f"detector slope {self.slope_mv_db} mV/dB must be positive")

    def difference_mv(self, if_mv, ref_mv=REF_MV):
        """PDI less PDR, as the comparator sees it."""
        if if_mv <= 0 or ref_mv <= 0:
            raise ModelError("tone amplitudes must be positive")
        level_db = 20 * math.log10(if_mv / ref_mv)
        return self.slope_mv_db * level_db + self.lo_shift_mv + self.offset_mv + self.comparator_mv


@dataclass
class Model:
    """Gain law interpolated in Q1's programmed current.

    programmed_ma holds Q1's programmed current at every code. fit_gain_db holds
    the gain at FIT_DBM measured with the LO on at a few codes. Between them the
    gain follows the logarithm of the programmed current, since the
    transconductance goes as the current, along a monotone cubic through the
    fit points (Fritsch and Carlson), because the LO-driven saturation bends
    the law over at the top codes. cal_gain_db is the gain at CAL_CODE with the
    -32 dBm tone, which sets the compression of the calibration tone; without
    it the model has no compression.
    """
    programmed_ma: list
    fit_gain_db: dict
    detector: Detector
    cal_gain_db: float = None
    noise_figure_db: float = float("nan")
    samples: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.programmed_ma) != len(CODES):
            raise ModelError(f"{len(self.programmed_ma)} programmed currents, expected {len(CODES)}")
        if min(self.programmed_ma) <= 0:
            raise ModelError("programmed currents must be positive")
        if len(self.fit_gain_db) < 2:
            raise ModelError("the law needs at least two fit codes")
        points = sorted((math.log(self.programmed_ma[code]), gain) for code, gain in self.fit_gain_db.items())
        self._log_current = np.array([point[0] for point in points])
        self._gain = np.array([point[1] for point in points])
        if np.any(np.diff(self._log_current) <= 0):
            raise ModelError("two fit codes have the same programmed current")
        self._slope = monotone_slopes(self._log_current, self._gain)

    def small_signal_db(self, code):
        """Gain at FIT_DBM; outside the fit currents the law goes on along the end slopes."""
        x = math.log(self.programmed_ma[code])
        xs, gains, slopes = self._log_current, self._gain, self._slope
        if x <= xs[0]:
            return float(gains[0] + slopes[0] * (x - xs[0]))
        if x >= xs[-1]:
            return float(gains[-1] + slopes[-1] * (x - xs[-1]))

        # cubic Hermite segment
        k = int(np.searchsorted(xs, x)) - 1
        width = xs[k + 1] - xs[k]
        s = (x - xs[k]) / width
        return float((2 * s**3 - 3 * s**2 + 1) * gains[k] + (s**3 - 2 * s**2 + s) * width * slopes[k]
                     + (-2 * s**3 + 3 * s**2) * gains[k + 1] + (s**3 - s**2) * width * slopes[k + 1])

    def compression_db(self, power_dbm):
        """Gain lost against FIT_DBM, third order: the loss goes as the input power."""
        if self.cal_gain_db is None:
            return 0.0
        at_cal = self.small_signal_db(CAL_CODE) - self.cal_gain_db
        scale = 10 ** ((power_dbm - CAL_DBM) / 10) - 10 ** ((FIT_DBM - CAL_DBM) / 10)
        return max(at_cal, 0.0) * scale / (1 - 10 ** ((FIT_DBM - CAL_DBM) / 10))

    def gain_db(self, code, power_dbm=FIT_DBM):
        return self.small_signal_db(code) - self.compression_db(power_dbm)

    def p1db_dbm(self):
        """Input power where the third-order loss reaches 1 dB; nan when no loss was seen."""
        if self.cal_gain_db is None:
            return float("nan")
        at_cal = self.small_signal_db(CAL_CODE) - self.cal_gain_db
        if at_cal <= 0:
            return float("nan")
        return CAL_DBM + 10 * math.log10(1 / at_cal)

    def law(self):
        return [self.gain_db(code) for code in CODES]

    def steps(self):
        law = self.law()
        return [later - earlier for earlier, later in zip(law, law[1:])]

    def step_max_db(self):
        return max(abs(step) for step in self.steps())

    def range_db(self):
        law = self.law()
        return law[-1] - law[0]

    def reversals(self):
        """Codes whose step goes against the sign of the whole law."""
        sign = 1 if self.range_db() >= 0 else -1
        return [code + 1 for code, step in enumerate(self.steps()) if step * sign < 0]

    def if_mv(self, code, power_dbm=CAL_DBM):
        """IF amplitude at the port for a tone of power_dbm available."""
        return source_amplitude(power_dbm) * 10 ** (self.gain_db(code, power_dbm) / 20) * 1e3

    def cmp(self, code, ref_mv=REF_MV):
        """The comparator's decision at a code with the calibration tone: 1 when IF reads above REF."""
        return int(self.detector.difference_mv(self.if_mv(code), ref_mv) > 0)

    def target_code(self, ref_mv=REF_MV):
        """The code a search that keeps a bit on CMP low must end on: the highest code that reads below REF."""
        below = [code for code in CODES if not self.cmp(code, ref_mv)]
        return max(below) if below else 0


def monotone_slopes(xs, ys):
    """Slopes at the points of a monotone cubic through them (Fritsch and Carlson).

    Inner points take the weighted harmonic mean of the two chords, or zero
    where the chords differ in sign, so the curve never overshoots its
    points. The ends take their own chord, which a straight extension
    continues, and two points give a straight line.
    """
    widths = np.diff(xs)
    chords = np.diff(ys) / widths
    slopes = np.empty(len(xs))
    slopes[0], slopes[-1] = chords[0], chords[-1]
    for k in range(1, len(xs) - 1):
        if chords[k - 1] * chords[k] <= 0:
            slopes[k] = 0.0
        else:
            before = 2 * widths[k] + widths[k - 1]
            after = widths[k] + 2 * widths[k - 1]
            slopes[k] = (before + after) / (before / chords[k - 1] + after / chords[k])
    return slopes


def programmed_currents(dac_ua, fit_programmed_ma):
    """Q1's programmed current at every code, from the DAC's current into VBRF.

    The reference diode gets its feed current less the DAC's share, so Q1's
    programmed current is an affine function of the DAC current. Its two
    coefficients are fitted to the programmed currents read in the transients
    at the fit codes. Returns the currents and the worst fit residual in mA.
    """
    codes = sorted(fit_programmed_ma)
    if len(codes) < 2:
        raise ModelError("the current fit needs at least two codes")
    if len(dac_ua) != len(CODES):
        raise ModelError(f"{len(dac_ua)} DAC currents, expected {len(CODES)}")
    dac = np.array([dac_ua[code] for code in codes])
    read = np.array([fit_programmed_ma[code] for code in codes])
    if np.ptp(dac) <= 0:
        raise ModelError("the DAC current does not move between the fit codes")
    slope, intercept = np.polyfit(dac, read, 1)
    currents = [float(intercept + slope * value) for value in dac_ua]
    residual = float(np.max(np.abs(intercept + slope * dac - read)))
    return currents, residual


def to_dict(model):
    """Plain numbers, for a bench in another process."""
    return {
        "programmed_ma": list(model.programmed_ma),
        "fit_gain_db": {str(code): gain for code, gain in model.fit_gain_db.items()},
        "cal_gain_db": model.cal_gain_db,
        "detector": {"slope_mv_db": model.detector.slope_mv_db, "lo_shift_mv": model.detector.lo_shift_mv,
                     "offset_mv": model.detector.offset_mv, "comparator_mv": model.detector.comparator_mv},
        "noise_figure_db": model.noise_figure_db,
    }


def from_dict(data):
    try:
        return Model(programmed_ma=[float(value) for value in data["programmed_ma"]],
                     fit_gain_db={int(code): float(gain) for code, gain in data["fit_gain_db"].items()},
                     cal_gain_db=None if data["cal_gain_db"] is None else float(data["cal_gain_db"]),
                     detector=Detector(**{name: float(value) for name, value in data["detector"].items()}),
                     noise_figure_db=float(data.get("noise_figure_db", "nan")))
    except (KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"incomplete model parameters: {error}") from None


def linear_law(first_db, step_db, ref_mv=REF_MV, slope_mv_db=15.0):
    """A model whose gain rises by step_db a code from first_db at code 0, with no compression.

    The logic bench sets the target of a search with it: the calibration tone
    reads exactly REF at the gain 20 log(REF / source), so first_db and step_db
    put that crossing at any code or code boundary.
    """
    currents = [math.exp(code * step_db / 20) for code in CODES]
    gains = {code: first_db + step_db * code for code in (0, 31)}
    return Model(programmed_ma=currents, fit_gain_db=gains, cal_gain_db=first_db + step_db * CAL_CODE,
                 detector=Detector(slope_mv_db=slope_mv_db))


def target_gain_db(ref_mv=REF_MV):
    """Gain at which the calibration tone reads exactly REF at the IF port."""
    return 20 * math.log10(ref_mv * 1e-3 / source_amplitude(CAL_DBM))
