import json
import math

import numpy as np
import pytest

from tusmix.measure import IF_HZ, LO_HZ, source_amplitude
from tusmix.plots import (CORNERS, PlotError, compression, gain_law, main, netlist_words, output_dbm, plot_compression,
                          plot_gain, plot_wakeup, wakeup)
from tusmix.post_compression import POWERS_DBM, p1db
from tusmix.post_wakeup import EN_RISE_S, wake_time

COMMIT = "0123abc"
CELLS = "* The cells of bench {bench}\n* tusmix_core, extracted by Magic\n.subckt tusmix_core A\n.ends\n* tusmix_ifbuf\n"


def soft_limiter(power_dbm, p1db_dbm, gain=7.0):
    knee = 10 ** (p1db_dbm / 10) / (10 ** 0.1 - 1)
    return gain - 10 * math.log10(1 + 10 ** (power_dbm / 10) / knee)


def compression_run(tmp_path, p1db_dbm, printed=None):
    folder = tmp_path / "spec" / "compression" / "tt"
    folder.mkdir(parents=True)
    time = np.arange(0, 10e-9, 2e-12)
    for power in POWERS_DBM:
        amplitude = source_amplitude(power) * 10 ** (soft_limiter(power, p1db_dbm) / 20)
        value = 1.2 + amplitude * np.sin(2 * math.pi * IF_HZ * time)
        rows = "\n".join(f" {t:.10e}  {v:.10e}" for t, v in zip(time, value))
        (folder / f"compression_{power}.txt").write_text(" time  v(if)\n" + rows + "\n")
    # what post_compression prints for these gains, unless the test wants a disagreement
    if printed is None:
        printed = p1db(POWERS_DBM, [soft_limiter(power, p1db_dbm) for power in POWERS_DBM])
    (folder / "post.log").write_text(f"p1db_dbm = {printed:.2f}\n")
    return tmp_path


def gain_run(tmp_path, drop=None):
    for corner, offset in zip(CORNERS, (0.0, -0.5, 0.4, -1.5, 1.2)):
        law = [f"gain_db_code{code} = {5 + 0.1 * code + offset:.3f}" for code in range(32) if code != drop]
        fit = [f"fit_gain_db_code{code} = {5.05 + 0.1 * code + offset:.3f}" for code in (0, 8, 24, 31)]
        found = f"code = 19\ntarget_code = 19\ngain_db = {7.1 + offset}\ngain_code16_db = {6.8 + offset}"
        folder = tmp_path / "spec" / "trim" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "command.log").write_text("\n".join(law + fit) + "\n" + found + "\n")
        (folder / "cells.spice").write_text(CELLS.format(bench="trim"))
    return tmp_path


def wakeup_run(tmp_path, printed=None):
    """Core current and IF node DC settling after EN with 10 and 20 ns, LO ripple on both."""
    folder = tmp_path / "spec" / "wakeup" / "tt"
    folder.mkdir(parents=True)
    time = np.arange(0, 200e-9, 4e-12)
    after = np.clip(time - EN_RISE_S, 0, None)
    on = time > EN_RISE_S
    ripple = np.sin(2 * math.pi * LO_HZ * time)
    current = on * (2e-3 * (1 - np.exp(-after / 10e-9)) + 1e-3 * ripple)
    voltage = 2.5 - on * 1.25 * (1 - np.exp(-after / 20e-9)) + on * 0.08 * ripple
    rows = "\n".join(f" {t:.6e} {v:.8e} {i:.8e}" for t, v, i in zip(time, voltage, current))
    (folder / "wakeup.txt").write_text(" time v(x1.ifn) icore\n" + rows + "\n")
    # what post_wakeup prints for these waveforms, unless the test wants a disagreement
    if printed is None:
        printed = wake_time(time, current, voltage)[0] * 1e9
    (folder / "post.log").write_text(f"t_wake_ns = {printed:.2f}\n")
    (folder / "cells.spice").write_text(CELLS.format(bench="wakeup"))
    return tmp_path


def write_report(run, **extra):
    report = {"verdict": "OPEN", "not_run": [], "figures": {}, "checks": {}, **extra}
    (run / "report.json").write_text(json.dumps(report))


def test_output_power_of_a_known_tone():
    # 0.1 V peak into 200 ohm is 25 uW
    assert output_dbm(0.1) == pytest.approx(10 * math.log10(0.025), abs=1e-9)


def test_compression_point_and_output_power(tmp_path):
    powers, outputs, gains, point = compression(compression_run(tmp_path, -25.0))
    assert point == pytest.approx(-25.0, abs=0.3)
    assert outputs[0] == pytest.approx(-40 + 7.0, abs=0.05)
    assert gains[0] - gains[-1] > 1


def test_compression_plot_is_small(tmp_path):
    import matplotlib.image
    run = compression_run(tmp_path, -24.0)
    (run / "spec" / "compression" / "tt" / "cells.spice").write_text(CELLS.format(bench="compression"))
    path = plot_compression(run, tmp_path, COMMIT)
    assert path.name == "datasheet_compression_tt.png"
    assert matplotlib.image.imread(path).shape[:2] == (320, 500)


def test_compression_disagreeing_with_its_printed_figure_fails(tmp_path):
    with pytest.raises(PlotError, match="printed"):
        compression(compression_run(tmp_path, -25.0, printed=-23.0))


def test_compression_missing_table_fails(tmp_path):
    run = compression_run(tmp_path, -25.0)
    (run / "spec" / "compression" / "tt" / "compression_-24.txt").unlink()
    with pytest.raises(PlotError, match="compression_-24"):
        compression(run)


def test_gain_law_reads_each_bench_at_each_corner(tmp_path):
    laws = gain_law(gain_run(tmp_path))
    assert laws["slow"]["model"][31] == pytest.approx(5 + 3.1 - 0.5)
    assert laws["fast"]["fit"] == pytest.approx({0: 5.45, 8: 6.25, 24: 7.85, 31: 8.55})
    assert laws["slow_hot"]["model"][0] == pytest.approx(3.5)
    assert (laws["tt"]["trim_code"], laws["tt"]["trim_gain"]) == (19, 7.1)


def test_gain_plot_is_small(tmp_path):
    import matplotlib.image
    path = plot_gain(gain_run(tmp_path), tmp_path, COMMIT)
    assert matplotlib.image.imread(path).shape[:2] == (320, 500)


def test_gain_law_missing_code_fails(tmp_path):
    with pytest.raises(PlotError, match="gain_db_code7"):
        gain_law(gain_run(tmp_path, drop=7))


def test_gain_law_missing_trim_corner_fails(tmp_path):
    run = gain_run(tmp_path)
    for file in (run / "spec" / "trim" / "fast").iterdir():
        file.unlink()
    (run / "spec" / "trim" / "fast").rmdir()
    with pytest.raises(PlotError, match="bench trim has no run at fast"):
        gain_law(run)


def test_wakeup_time_from_the_table(tmp_path):
    ends, current, voltage, wake = wakeup(wakeup_run(tmp_path))
    # 5 mV of 1.25 V after 20 ns * ln(250)
    assert wake == pytest.approx(20e-9 * math.log(250), abs=0.5e-9)
    assert current[-1] == pytest.approx(2e-3, rel=1e-2)
    assert voltage[-1] == pytest.approx(1.25, abs=2e-3)


def test_wakeup_disagreeing_with_its_printed_figure_fails(tmp_path):
    with pytest.raises(PlotError, match="printed"):
        wakeup(wakeup_run(tmp_path, printed=2 * 20 * math.log(250)))


def test_wakeup_plot_is_small(tmp_path):
    import matplotlib.image
    path = plot_wakeup(wakeup_run(tmp_path), tmp_path, COMMIT)
    assert matplotlib.image.imread(path).shape[:2] == (320, 500)


def test_netlists_are_named(tmp_path):
    run = gain_run(tmp_path)
    assert netlist_words(run, "trim") == "tusmix_core extracted"
    (run / "spec" / "trim" / "tt" / "cells.spice").write_text("* The cells of bench trim\n* tusmix_core\n")
    assert netlist_words(run, "trim") == "tusmix_core extracted"
    for corner in CORNERS:
        (run / "spec" / "trim" / corner / "cells.spice").write_text("* The cells of bench trim\n* tusmix_core\n")
    assert netlist_words(run, "trim") == "schematics"
    with pytest.raises(PlotError, match="bench compression left no netlist"):
        netlist_words(run, "compression")


def test_missing_bench_fails_by_name(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    write_report(tmp_path)
    assert main([str(tmp_path), "--out", str(tmp_path), "--commit", COMMIT, "--only", "wakeup"]) == 1
    assert "bench wakeup" in capsys.readouterr().err


def test_plots_without_a_commit_fail(tmp_path, capsys):
    run = wakeup_run(tmp_path)
    write_report(run)
    assert main([str(run), "--out", str(tmp_path), "--only", "wakeup"]) == 1
    assert "--commit" in capsys.readouterr().err
    assert not (tmp_path / "datasheet_wakeup_tt.png").exists()


def test_plots_take_the_commit_from_the_report(tmp_path):
    run = wakeup_run(tmp_path)
    write_report(run, commit="0123abcdef")
    assert main([str(run), "--out", str(tmp_path), "--only", "wakeup"]) == 0
    assert (tmp_path / "datasheet_wakeup_tt.png").is_file()
