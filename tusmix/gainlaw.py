"""Gain against trim code with the LO on, from the mixer bench at every code."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CODES = range(32)
LINE = re.compile(r"^(?:mixer|core) (\S+) code=(\d+)(?:\.0)?(?: \S+=\S+)*: (.*)$")


def parse(output):
    """Figures by code from the lines that `signoff sim ... --at code=...` prints."""
    law = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = dict(item.split("=") for item in match.group(3).split(", "))
        law[int(match.group(2))] = {name: float(value) for name, value in figures.items()}
    return law


def check(law):
    """Missing codes, and the steps against the sign of the whole law."""
    missing = [code for code in CODES if code not in law]
    if missing:
        raise ValueError(f"no gain for codes {missing}")
    gains = [law[code]["gain_db"] for code in CODES]
    sign = 1 if gains[-1] >= gains[0] else -1
    steps = [later - earlier for earlier, later in zip(gains, gains[1:])]
    reversals = [code + 1 for code, step in enumerate(steps) if step * sign < 0]
    return sign, max(abs(step) for step in steps), reversals


def write(law, corner, out, name=None, title=None):
    name = name or corner
    title = title or corner
    sign, step, reversals = check(law)
    rows = ["| code | gain (dB) | Q1 LO-on (mA) | Q1 programmed (mA) | power (mW) |", "|---|---|---|---|---|"]
    for code in CODES:
        figures = law[code]
        rows.append(f"| {code} | {figures['gain_db']:.2f} | {figures['iq1_ma']:.3f} | "
                    f"{figures['iq1_programmed_ma']:.3f} | {figures['power_mw']:.2f} |")
    summary = (f"Written by tusmix/gainlaw.py. Gain law at {title}, transistors with tusmix_core extracted "
               f"and the other blocks from their schematics, LO on, RF -40 dBm: "
               f"{'rising' if sign > 0 else 'falling'} with code, range "
               f"{law[31]['gain_db'] - law[0]['gain_db']:+.2f} dB, largest step {step:.3f} dB, "
               f"reversals {reversals or 'none'}.")
    (out / f"gainlaw_{name}.md").write_text(summary + "\n\n" + "\n".join(rows) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(list(CODES), [law[code]["gain_db"] for code in CODES], "o-", markersize=3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title(f"Gain law, {title}, LO 0 dBm", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / f"gainlaw_{name}.png")
    return summary, reversals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--jobs", default="4")
    parser.add_argument("--bench", default="mixer", choices=["mixer", "core"])
    parser.add_argument("--lscale", default=None, help="input inductor against its drawn value, core bench only")
    parser.add_argument("--tmax", default=None, help="maximum time step in s, in place of the bench's own")
    args = parser.parse_args()
    codes = ",".join(str(code) for code in CODES)
    command = ["signoff", "sim", "signoff/tusmix.toml", args.bench, "--corner", args.corner,
               "--samples", "0", "-j", args.jobs, "--at", f"code={codes}"]
    name, title = args.corner, args.corner
    if args.lscale:
        command += ["--at", f"lscale={args.lscale}"]
        name = f"{args.corner}_l{round(float(args.lscale) * 100)}"
        title = f"{args.corner}, input inductor at {round(float(args.lscale) * 100)}%"
    if args.bench == "core":
        title += ", signal path alone"
    if args.tmax:
        command += ["--at", f"tmax={args.tmax}"]
        title += f", {float(args.tmax) * 1e12:g} ps step"
    run = subprocess.run(command, capture_output=True, text=True)
    print(run.stdout, end="")
    # signoff sim also exits non-zero when a code misses the typical gain row,
    # which the low codes do by design; a failed run shows up as a missing code
    try:
        summary, reversals = write(parse(run.stdout), args.corner, Path(args.out), name, title)
    except (ValueError, KeyError) as error:
        print(run.stderr, file=sys.stderr)
        print(f"gainlaw: {error}", file=sys.stderr)
        return 1
    print(summary)
    return 1 if reversals else 0


if __name__ == "__main__":
    sys.exit(main())
