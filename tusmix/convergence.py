"""Mixer gain at codes 0 and 31 against the maximum time step, with a 0.25 ps reference."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

REFERENCE_S = 0.25e-12
STEPS_S = (0.25e-12, 0.4e-12, 0.5e-12, 1e-12, 2e-12)
CODES = (0, 31)
TOLERANCE_DB = 0.1
LINE = re.compile(r"^mixer (\S+) code=(\d+)(?:\.0)? tmax=(\S+): (.*)$")


def parse(output):
    """Gain by (code, step) from the lines that `signoff sim ... --at code=... --at tmax=...` prints."""
    gains = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = dict(item.split("=") for item in match.group(4).split(", "))
        gains[(int(match.group(2)), float(match.group(3)))] = float(figures["gain_db"])
    return gains


def deviations(gains, steps=STEPS_S, codes=CODES):
    """Each step's gain less the reference step's, by (code, step); every run must be there."""
    missing = [(code, step) for code in codes for step in steps if (code, step) not in gains]
    if missing:
        raise ValueError(f"no gain for {missing}")
    return {(code, step): gains[(code, step)] - gains[(code, REFERENCE_S)] for code in codes for step in steps}


def largest_converged_step(offsets, steps=STEPS_S, codes=CODES, tolerance=TOLERANCE_DB):
    """The largest step whose gain at every code lies within the tolerance of the reference."""
    good = [step for step in steps if all(abs(offsets[(code, step)]) <= tolerance for code in codes)]
    return max(good)


def write(gains, offsets, corner, out):
    rows = ["| code | maximum step (ps) | gain (dB) | against 0.25 ps (dB) |", "|---|---|---|---|"]
    for code in CODES:
        for step in STEPS_S:
            rows.append(f"| {code} | {step * 1e12:g} | {gains[(code, step)]:.3f} | {offsets[(code, step)]:+.3f} |")
    chosen = largest_converged_step(offsets)
    summary = (f"Mixer gain against the maximum time step at {corner}, schematic transistors, LO on, RF -40 dBm "
               f"(make convergence). The largest step within {TOLERANCE_DB} dB of the 0.25 ps run at codes 0 and 31 "
               f"is {chosen * 1e12:g} ps.")
    (out / f"convergence_{corner}.md").write_text(summary + "\n\n" + "\n".join(rows) + "\n")
    return summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--jobs", default="4")
    args = parser.parse_args()
    run = subprocess.run(["signoff", "sim", "signoff/tusmix.toml", "mixer", "--corner", args.corner, "--samples", "0",
                          "-j", args.jobs, "--at", "code=" + ",".join(map(str, CODES)),
                          "--at", "tmax=" + ",".join(f"{step:g}" for step in STEPS_S)],
                         capture_output=True, text=True)
    print(run.stdout, end="")
    try:
        gains = parse(run.stdout)
        summary = write(gains, deviations(gains), args.corner, Path(args.out))
    except (ValueError, KeyError) as error:
        print(run.stderr, file=sys.stderr)
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
