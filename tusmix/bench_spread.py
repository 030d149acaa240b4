"""The spread bench: one mismatch sample's law and offsets, trimmed by the search on the model."""

import sys

from tusmix import deck, post_mixer, post_pdet_offset
from tusmix.measure import MeasureError
from tusmix.model import CODES, Detector, Model, ModelError, programmed_currents
from tusmix.offset import OffsetError, offset_from_table
from tusmix.waveform import WaveformError, read_table

# the signal path alone, at two codes either side of where the targets lie
LAW_CODES = (4, 24)
RUN_END = "10n"
LEVEL_STEP_DB = 1.0


def spread(folder, header, netlist):
    from tusmix.search import search

    jobs = {f"code{code}": deck.compose("benches/core.sp", header, netlist, {"code": code, "tstop": RUN_END})
            for code in LAW_CODES}
    jobs["bias"] = deck.compose("benches/bias_dac.sp", header, netlist)
    jobs["pair"] = deck.compose("benches/pdet_offset.sp", header, netlist)
    jobs["pair_up"] = deck.compose("benches/pdet_offset.sp", header, netlist, {"if_db": LEVEL_STEP_DB})
    jobs["comparator"] = deck.compose("benches/comparator.sp", header, netlist)
    logs = dict(zip(jobs, deck.run_all([(folder / name, text) for name, text in jobs.items()])))

    dac_ua = [deck.printed(logs["bias"], f"dac_ua_{code}") for code in CODES]
    runs = {code: post_mixer.measure_run(folder / f"code{code}") for code in LAW_CODES}
    currents, _ = programmed_currents(dac_ua, {code: runs[code]["iq1_programmed_ma"] for code in LAW_CODES})

    pair = post_pdet_offset.figures(read_table(folder / "pair" / "pdet_offset.txt", ("time", "v(out_if)", "v(out_ref)")))
    pair_up = post_pdet_offset.figures(read_table(folder / "pair_up" / "pdet_offset.txt", ("time", "v(out_if)", "v(out_ref)")))
    comparator_mv = offset_from_table(read_table(folder / "comparator" / "ramp.txt", ("time", "diff", "clock", "decision"))) * 1e3

    # no compression term: the core runs are at -40 dBm only
    law = {code: runs[code]["gain_db"] for code in LAW_CODES}
    detector = Detector(slope_mv_db=(pair_up["offset_mv"] - pair["offset_mv"]) / LEVEL_STEP_DB,
                        offset_mv=pair["offset_mv"], comparator_mv=-comparator_mv)
    model = Model(programmed_ma=currents, fit_gain_db=law, detector=detector)
    code = search(model, folder / "search")
    return model, {
        "gain_db": model.gain_db(code),
        "code": code,
        "target_code": model.target_code(),
        "detector_offset_mv": pair["offset_mv"],
        "detector_slope_mv_db": detector.slope_mv_db,
        "comparator_offset_mv": comparator_mv,
        **{f"law_gain_db_code{code}": gain for code, gain in law.items()},
    }


def main():
    return deck.main("spread", spread, (ModelError, MeasureError, OffsetError, WaveformError, KeyError, RuntimeError))


if __name__ == "__main__":
    sys.exit(main())
