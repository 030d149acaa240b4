"""Datasheet plots from a sign-off run folder."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from tusmix import run_folder
from tusmix.datasheet import load_report
from tusmix.measure import IF_HZ, MeasureError, gain_db, moving_period_average, source_amplitude, tone_amplitude
from tusmix.model import CODES, FIT_CODES
from tusmix.post_compression import POWERS_DBM, p1db
from tusmix.post_wakeup import EN_RISE_S, wake_time
from tusmix.run_folder import RunError, netlists, printed, run_commit
from tusmix.waveform import WaveformError, read_table

CORNERS = ("tt", "slow", "fast", "slow_hot", "fast_cold")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red", "slow_hot": "tab:orange",
           "fast_cold": "tab:purple"}
LOAD_OHMS = 200.0
MIXER_CODE = 16

# the printed figure and the one taken again from the tables must agree this closely
P1DB_AGREES_DB = 0.02
WAKE_AGREES_NS = 0.05


class PlotError(RunError):
    pass


def bench_folder(run, bench, corner):
    folder = run_folder.bench_folder(run, bench, corner)
    if folder is None:
        raise PlotError(f"bench {bench} has no run at {corner} in {run} (no folder {Path(run) / 'spec' / bench / corner})")
    return folder


def figures(folder, names):
    """The values that one bench run printed under each of `names`; every one must be there."""
    found = printed(folder, names)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise PlotError(f"{folder}: no figure {', '.join(missing)} was printed")
    return [found[name.lower()] for name in names]


def netlist_words(run, bench):
    kind, cells = netlists(run, bench)
    if not kind:
        raise PlotError(f"bench {bench} left no netlist in {run}")
    return f"{' and '.join(cells)} extracted" if cells else "schematics"


def axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plot, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=7)
    return plt, plot, axis


def save(plt, plot, path, stamp):
    plot.text(0.995, 0.005, stamp, fontsize=5, color="dimgrey", ha="right", va="bottom")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(path)
    plt.close(plot)


# Gain against code

def gain_law(run):
    """Per corner: the model's law as the trim bench fits it, its fit runs, and trim's gain at its code."""
    laws = {}
    for corner in CORNERS:
        trim = bench_folder(run, "trim", corner)
        law = figures(trim, [f"gain_db_code{code}" for code in CODES])
        fit = figures(trim, [f"fit_gain_db_code{code}" for code in FIT_CODES])
        found, gain = figures(trim, ["code", "gain_db"])
        if found != round(found) or not 0 <= found <= 31:
            raise PlotError(f"{trim}: code {found:g} is not a trim code")
        laws[corner] = {"model": law, "fit": dict(zip(FIT_CODES, fit)), "trim_code": int(found), "trim_gain": gain}
    return laws


def plot_gain(run, out, commit):
    laws = gain_law(run)
    plt, plot, axis = axes()
    from matplotlib.lines import Line2D
    for corner, law in laws.items():
        colour = COLOURS[corner]
        axis.plot(list(CODES), law["model"], "-", color=colour, linewidth=1)
        axis.plot(list(law["fit"]), list(law["fit"].values()), "o", color=colour, markersize=4, fillstyle="none")
        axis.plot([law["trim_code"]], [law["trim_gain"]], "*", color=colour, markersize=8)
    handles = [Line2D([], [], color=COLOURS[corner], label=f"{corner}, model") for corner in laws]
    handles += [Line2D([], [], color="black", marker=marker, linestyle="none", fillstyle=fill, label=label)
                for marker, fill, label in (("o", "none", "fit runs"), ("*", "full", "trim, code found"))]
    axis.legend(handles=handles, fontsize=6, ncol=2, loc="lower right")
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("conversion gain (dB)", fontsize=8)
    axis.set_title("Gain against code, RF -40 dBm, LO 0 dBm", fontsize=8)
    axis.set_xlim(-0.5, 31.5)
    path = Path(out) / "datasheet_gain_code.png"
    save(plt, plot, path, f"sign-off run of {commit}; lines: model; points: transistors, "
                          f"{netlist_words(run, 'trim')} (fit and trim)")
    return path


# Compression at tt

def output_dbm(amplitude, load_ohms=LOAD_OHMS):
    """Power of a tone of this amplitude into the load, in dBm."""
    if amplitude <= 0:
        raise MeasureError("the IF amplitude must be positive")
    return 10.0 * math.log10(amplitude ** 2 / 2.0 / load_ohms / 1e-3)


def compression(run, corner="tt"):
    """Input and output power at each step of the compression bench, and its input P1dB."""
    folder = bench_folder(run, "compression", corner)
    outputs, gains = [], []
    try:
        for power in POWERS_DBM:
            table = read_table(folder / f"compression_{power}.txt", ["time", "v(if)"])
            amplitude = tone_amplitude(table["time"], table["v(if)"], IF_HZ, 4)
            outputs.append(output_dbm(amplitude))
            gains.append(gain_db(amplitude, source_amplitude(power)))
        point = p1db(POWERS_DBM, gains)
    except (WaveformError, MeasureError) as error:
        raise PlotError(f"compression at {corner}: {error}") from None
    stated, = figures(folder, ["p1db_dbm"])
    if abs(stated - point) > P1DB_AGREES_DB:
        raise PlotError(f"{folder}: the tables give P1dB {point:.2f} dBm, the run printed {stated:.2f} dBm")
    return list(POWERS_DBM), outputs, gains, point


def plot_compression(run, out, commit, corner="tt"):
    powers, outputs, gains, point = compression(run, corner)
    plt, plot, axis = axes()
    linear = [gains[0] + power for power in powers]
    axis.plot(powers, linear, "--", color="grey", linewidth=1, label=f"linear, {gains[0]:.2f} dB of gain")
    axis.plot(powers, outputs, "o-", color=COLOURS[corner], markersize=3, label="IF into 200 ohm")
    at_point = np.interp(point, powers, outputs)
    axis.plot([point], [at_point], "v", color="black", markersize=6, label=f"input P1dB {point:.2f} dBm")
    axis.axvline(point, color="black", linewidth=0.6, linestyle=":")
    axis.legend(fontsize=7, loc="upper left")
    axis.set_xlabel("RF input power, available (dBm)", fontsize=8)
    axis.set_ylabel("IF output power (dBm)", fontsize=8)
    axis.set_title(f"Compression at {corner}, code {MIXER_CODE}, LO 0 dBm", fontsize=8)
    path = Path(out) / f"datasheet_compression_{corner}.png"
    save(plt, plot, path, f"sign-off run of {commit}; transistors, {netlist_words(run, 'compression')}")
    return path


# Wake-up at tt

def wakeup(run, corner="tt"):
    """Period averages of the core current and IF node DC against time, and the wake-up time."""
    folder = bench_folder(run, "wakeup", corner)
    try:
        table = read_table(folder / "wakeup.txt", ["time", "v(x1.ifn)", "icore"])
        time, current, voltage = table["time"], table["icore"], table["v(x1.ifn)"]
        wake, _, _ = wake_time(time, current, voltage)
        step = 1 / IF_HZ / 8
        ends, current_average = moving_period_average(time, current, IF_HZ, step)
        _, voltage_average = moving_period_average(time, voltage, IF_HZ, step)
    except (WaveformError, MeasureError) as error:
        raise PlotError(f"wakeup at {corner}: {error}") from None
    stated, = figures(folder, ["t_wake_ns"])
    if abs(stated - wake * 1e9) > WAKE_AGREES_NS:
        raise PlotError(f"{folder}: the table gives a wake-up of {wake * 1e9:.2f} ns, the run printed {stated:.2f} ns")
    return ends, current_average, voltage_average, wake


def plot_wakeup(run, out, commit, corner="tt"):
    ends, current, voltage, wake = wakeup(run, corner)
    plt, plot, axis = axes()
    axis.plot(ends * 1e9, voltage, color=COLOURS[corner], linewidth=1)
    axis.set_xlabel("time (ns)", fontsize=8)
    axis.set_ylabel("IF node DC (V)", fontsize=8, color=COLOURS[corner])
    current_axis = axis.twinx()
    current_axis.plot(ends * 1e9, current * 1e3, color="tab:orange", linewidth=1)
    current_axis.set_ylabel("core current (mA)", fontsize=8, color="tab:orange")
    current_axis.tick_params(labelsize=7)
    for moment, label in ((EN_RISE_S, "EN rises"), (EN_RISE_S + wake, f"settled, {wake * 1e9:.1f} ns")):
        axis.axvline(moment * 1e9, color="black", linewidth=0.6, linestyle=":")
        axis.text(moment * 1e9 + 1, 0.93, label, fontsize=6, transform=axis.get_xaxis_transform())
    axis.set_title(f"Wake-up at {corner}, code {MIXER_CODE}, LO on, averages over one IF period", fontsize=8)
    path = Path(out) / f"datasheet_wakeup_{corner}.png"
    save(plt, plot, path, f"sign-off run of {commit}; transistors, {netlist_words(run, 'wakeup')}")
    return path


PLOTS = {"gain": plot_gain, "compression": plot_compression, "wakeup": plot_wakeup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/tusmix")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--commit", help="commit that the run was made on, where report.json does not name it")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), help="make only this plot")
    args = parser.parse_args(argv)
    try:
        commit = run_commit(load_report(args.run), args.commit)
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    Path(args.out).mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in args.only or PLOTS:
        try:
            print(f"plots: wrote {PLOTS[name](args.run, args.out, commit)}")
        except RunError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
