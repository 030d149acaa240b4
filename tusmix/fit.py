"""Fit of the model from block simulations at the corner that signoff sets."""

import os
from pathlib import Path

from tusmix import deck, post_mixer, post_noise, post_pdet
from tusmix.model import CAL_CODE, CAL_DBM, CODES, FIT_CODES, FIT_DBM, Detector, Model, programmed_currents
from tusmix.waveform import read_table

def mixer_deck(header, netlist, code, power_dbm):
    return deck.compose("benches/mixer.sp", header, netlist, {"code": code, "prf": power_dbm})


def fit(folder, header, netlist, noise=True):
    """Simulate the blocks, fit the model, and return it with the figures of its fit."""
    folder = Path(folder)
    jobs = {f"code{code}": mixer_deck(header, netlist, code, FIT_DBM) for code in FIT_CODES}
    jobs["cal"] = mixer_deck(header, netlist, CAL_CODE, CAL_DBM)
    jobs["bias"] = deck.compose("benches/bias_dac.sp", header, netlist)
    jobs["pdet"] = deck.compose("benches/pdet.sp", header, netlist)
    if noise:
        jobs["noise"] = deck.compose("benches/noise.sp", header, netlist)
    logs = dict(zip(jobs, deck.run_all([(folder / name, text) for name, text in jobs.items()])))

    # bias block: the DAC's current into VBRF at every code
    dac_ua = [deck.printed(logs["bias"], f"dac_ua_{code}") for code in CODES]

    # macro transients with the LO on
    runs = {code: post_mixer.measure_run(folder / f"code{code}") for code in FIT_CODES}
    cal = post_mixer.measure_run(folder / "cal", CAL_DBM)
    currents, residual = programmed_currents(dac_ua, {code: runs[code]["iq1_programmed_ma"] for code in FIT_CODES})

    # detector pair, and the noise estimate at code 16
    detector = post_pdet.figures(
        read_table(folder / "pdet" / "pdet_lo.txt", ("time", "v(out_if)", "v(out_ref)", "v(xif.rb)")),
        read_table(folder / "pdet" / "pdet_step.txt", ("time", "v(out_if)", "v(out_ref)")))
    noise_db = float("nan")
    if noise:
        kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
        noise_db = post_noise.estimate(
            read_table(folder / "noise" / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"]),
            read_table(folder / "noise" / "transfer.txt", ["frequency", "h"]),
            read_table(folder / "noise" / "impedance.txt", ["frequency", "z"]), kelvin)["nf_db"]

    model = Model(programmed_ma=currents,
                  fit_gain_db={code: runs[code]["gain_db"] for code in FIT_CODES},
                  cal_gain_db=cal["gain_db"],
                  detector=Detector(slope_mv_db=detector["slope_mv_db"], lo_shift_mv=detector["lo_shift_mv"]),
                  noise_figure_db=noise_db)
    figures = {
        "current_fit_residual_ua": residual * 1e3,
        "cal_gain_db": cal["gain_db"],
        "detector_slope_mv_db": detector["slope_mv_db"],
        "lo_shift_mv": detector["lo_shift_mv"],
    }
    if noise:
        figures["nf_db"] = noise_db
    for code in FIT_CODES:
        figures[f"fit_gain_db_code{code}"] = runs[code]["gain_db"]
        figures[f"fit_programmed_ma_code{code}"] = runs[code]["iq1_programmed_ma"]
        figures[f"fit_ifn_dc_v_code{code}"] = runs[code]["ifn_dc_v"]
        figures[f"fit_bleeder_ma_code{code}"] = runs[code]["load_ma"] - runs[code]["iq1_ma"]
    return model, figures
