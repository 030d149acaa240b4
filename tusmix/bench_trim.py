"""The trim bench: fit at this corner, search on the model, then the macro at the code found."""

import sys

from tusmix import deck, post_mixer, post_refstep
from tusmix.bench_model import law_figures
from tusmix.fit import fit, mixer_deck
from tusmix.measure import MeasureError
from tusmix.model import CAL_CODE, FIT_DBM, ModelError
from tusmix.waveform import WaveformError, read_table

REFSTEP_COLUMNS = ["time", "v(if)", "v(ref)", "v(x1.pdi)", "v(x1.pdr)", "v(clk)", "v(cmp)", "v(vddl)"]
REF_STEP_DB = 0.5
# open-circuit over pad amplitude of REF, from the detector input's load (benches/calcheck.sp)
REF_SOURCE_PER_PAD = 36.0 / 35.6


def trim(folder, header, netlist):
    from tusmix.search import search

    model, figures = fit(folder / "fit", header, netlist, noise=False)
    code = search(model, folder / "search")

    # macro at the code found and at code 16, and REF just above and below the IF there
    if_mv = model.if_mv(code)
    jobs = {"found": mixer_deck(header, netlist, code, FIT_DBM)}
    if code != CAL_CODE:
        jobs["mid"] = mixer_deck(header, netlist, CAL_CODE, FIT_DBM)
    jobs["refstep"] = deck.compose("benches/refstep.sp", header, netlist, {
        "code": code,
        "ref_high": f"{if_mv * 10 ** (REF_STEP_DB / 20) * REF_SOURCE_PER_PAD * 1e-3:.6g}",
        "ref_low": f"{if_mv * 10 ** (-REF_STEP_DB / 20) * REF_SOURCE_PER_PAD * 1e-3:.6g}",
    })
    deck.run_all([(folder / name, text) for name, text in jobs.items()])

    found = post_mixer.measure_run(folder / "found")
    mid = found if code == CAL_CODE else post_mixer.measure_run(folder / "mid")
    steps = post_refstep.figures(read_table(folder / "refstep" / "refstep.txt", REFSTEP_COLUMNS))

    figures.update(law_figures(model))
    figures.update({
        "code": code,
        "code_distance": abs(code - figures["target_code"]),
        "gain_db": found["gain_db"],
        "model_gain_db": model.gain_db(code),
        "gain_code16_db": mid["gain_db"],
        "model_error_db": max(abs(model.gain_db(code) - found["gain_db"]), abs(model.gain_db(CAL_CODE) - mid["gain_db"])),
        "ref_step_errors": steps["errors"],
        "ref_below_db": steps["ref_below_db"],
        "ref_above_db": steps["ref_above_db"],
    })
    return model, figures


def main():
    return deck.main("trim", trim, (ModelError, MeasureError, WaveformError, KeyError, RuntimeError))


if __name__ == "__main__":
    sys.exit(main())
