"""The model bench: fit at this corner, then the law that the search will see."""

import math
import sys

from tusmix import deck
from tusmix.fit import fit
from tusmix.measure import MeasureError
from tusmix.model import CODES, ModelError
from tusmix.waveform import WaveformError


def law_figures(model):
    figures = {
        "step_max_db": model.step_max_db(),
        "range_db": model.range_db(),
        "reversals": len(model.reversals()),
        "target_code": model.target_code(),
    }
    # no P1dB where the fit saw no gain lost at -32 dBm
    p1db = model.p1db_dbm()
    if math.isfinite(p1db):
        figures["p1db_model_dbm"] = p1db
    for code in CODES:
        figures[f"gain_db_code{code}"] = model.gain_db(code)
    return figures


def model_bench(folder, header, netlist):
    model, figures = fit(folder, header, netlist)
    figures.update(law_figures(model))
    return model, figures


def main():
    return deck.main("model", model_bench, (ModelError, MeasureError, WaveformError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
