import math

import pytest

from tusmix.model import (CODES, Detector, Model, ModelError, from_dict, linear_law, programmed_currents,
                          target_gain_db, to_dict)


def binary_currents(weights, lsb_ma=0.01, base_ma=0.4):
    return [base_ma + lsb_ma * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in CODES]


def test_linear_law_figures():
    law = linear_law(4.0, 0.2)
    assert law.step_max_db() == pytest.approx(0.2)
    assert law.range_db() == pytest.approx(6.2)
    assert law.reversals() == []
    assert law.gain_db(10) == pytest.approx(6.0)


def test_target_code_sits_below_the_crossing():
    # the tone reads exactly REF at target_gain_db; put that 0.3 of a step above code 10
    law = linear_law(target_gain_db() - 0.2 * 10.3, 0.2)
    assert law.cmp(10) == 0 and law.cmp(11) == 1
    assert law.target_code() == 10
    # a law that never reaches REF ends at 31, one that starts above it at 0
    assert linear_law(target_gain_db() - 10, 0.1).target_code() == 31
    assert linear_law(target_gain_db() + 1, 0.1).target_code() == 0


def test_detector_difference_sign_and_slope():
    detector = Detector(slope_mv_db=15.0)
    assert detector.difference_mv(35.6 * 10 ** (1 / 20)) == pytest.approx(15.0)
    assert detector.difference_mv(35.6 / 10 ** (2 / 20)) == pytest.approx(-30.0)
    shifted = Detector(slope_mv_db=15.0, lo_shift_mv=1.0, offset_mv=-3.0, comparator_mv=0.5)
    assert shifted.difference_mv(35.6) == pytest.approx(-1.5)
    with pytest.raises(ModelError):
        Detector(slope_mv_db=-15.0)
    with pytest.raises(ModelError):
        detector.difference_mv(0.0)


def test_gain_interpolates_in_log_current():
    currents = [1.0] * 32
    currents[0], currents[31] = 1.0, 4.0
    currents[5] = 2.0
    model = Model(programmed_ma=currents, fit_gain_db={0: 5.0, 31: 9.0}, cal_gain_db=5.0,
                  detector=Detector(slope_mv_db=15.0))
    assert model.small_signal_db(5) == pytest.approx(7.0)


def test_compression_from_the_calibration_run():
    law = linear_law(4.0, 0.2)
    law.cal_gain_db = law.small_signal_db(16) - 0.2
    assert law.compression_db(-32.0) == pytest.approx(0.2)
    assert law.compression_db(-40.0) == pytest.approx(0.0, abs=1e-12)
    assert law.p1db_dbm() == pytest.approx(-32 + 10 * math.log10(5))
    assert law.gain_db(16, -32.0) == pytest.approx(law.gain_db(16) - 0.2)


def test_swapped_dac_weights_show_as_steps_and_reversals():
    fits = (0, 8, 24, 31)
    good = binary_currents([1, 2, 4, 8, 16])
    swapped = binary_currents([1, 2, 4, 16, 8])
    gains = {code: 4.0 + 20 * math.log10(good[code] / good[0]) for code in fits}
    healthy = Model(programmed_ma=good, fit_gain_db=gains, cal_gain_db=gains[8], detector=Detector(15.0))
    assert healthy.reversals() == []
    assert healthy.step_max_db() < 0.5
    faulty_gains = {code: 4.0 + 20 * math.log10(swapped[code] / swapped[0]) for code in fits}
    faulty = Model(programmed_ma=swapped, fit_gain_db=faulty_gains, cal_gain_db=gains[8], detector=Detector(15.0))
    assert faulty.step_max_db() > 0.5
    assert 16 in faulty.reversals()


def test_programmed_currents_fit():
    dac = [1000 - 30 * code for code in CODES]
    read = {code: 1.2 - 0.001 * dac[code] for code in (0, 8, 24, 31)}
    currents, residual = programmed_currents(dac, read)
    assert currents[16] == pytest.approx(1.2 - 0.001 * dac[16])
    assert residual == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ModelError):
        programmed_currents([500.0] * 32, read)
    with pytest.raises(ModelError):
        programmed_currents(dac[:31], read)


def test_parameters_round_trip_and_garbled_input():
    law = linear_law(4.0, 0.2)
    again = from_dict(to_dict(law))
    assert again.law() == pytest.approx(law.law())
    data = to_dict(law)
    del data["detector"]
    with pytest.raises(ModelError):
        from_dict(data)
    data = to_dict(law)
    data["programmed_ma"] = data["programmed_ma"][:10]
    with pytest.raises(ModelError):
        from_dict(data)


def test_law_bends_through_its_fit_points_without_overshoot():
    # gain as 4 ln(I) + 5 between the fit points, bent over at the top like the transistor law
    currents = [math.exp(-1.5 + code * 0.03) for code in CODES]
    fit = {code: 5.0 + 4.0 * math.log(currents[code]) - (0.5 if code == 31 else 0.0) for code in (0, 8, 24, 31)}
    model = Model(programmed_ma=currents, fit_gain_db=fit, detector=Detector(slope_mv_db=15.0))
    for code, gain in fit.items():
        assert model.small_signal_db(code) == pytest.approx(gain)
    law = [model.small_signal_db(code) for code in CODES]
    assert all(later >= earlier for earlier, later in zip(law, law[1:]))
    assert max(law) == pytest.approx(max(fit.values()))
    assert fit[8] < model.small_signal_db(16) < fit[24]


def test_straight_law_in_log_current_is_kept_exactly():
    currents = [math.exp(-1.5 + code * 0.03) for code in CODES]
    fit = {code: 5.0 + 4.0 * math.log(currents[code]) for code in (0, 8, 24, 31)}
    model = Model(programmed_ma=currents, fit_gain_db=fit, detector=Detector(slope_mv_db=15.0))
    for code in CODES:
        assert model.small_signal_db(code) == pytest.approx(5.0 + 4.0 * math.log(currents[code]))


def test_law_figures_leave_out_a_p1db_that_the_fit_did_not_see():
    from tusmix.bench_model import law_figures
    from tusmix.model import linear_law
    flat = linear_law(5.0, 0.1)
    expanded = Model(programmed_ma=flat.programmed_ma, fit_gain_db=flat.fit_gain_db,
                     cal_gain_db=flat.small_signal_db(16) + 0.1, detector=flat.detector)
    assert "p1db_model_dbm" not in law_figures(expanded)
    compressed = Model(programmed_ma=flat.programmed_ma, fit_gain_db=flat.fit_gain_db,
                       cal_gain_db=flat.small_signal_db(16) - 0.2, detector=flat.detector)
    assert law_figures(compressed)["p1db_model_dbm"] == pytest.approx(-32 + 10 * math.log10(1 / 0.2))
