"""Bench decks run by the command benches, through signoff's header and cell netlist."""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tusmix.model import to_dict

ROOT = Path(__file__).resolve().parent.parent

# the lines of an ngspice log that void its results, as in a plain bench
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                    r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit",
                    re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header and cell netlist that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None


def compose(bench, header, netlist, params=None):
    """A bench deck with the corner's header and cells in front and its own parameters replaced.

    params gives new values for names set on the deck's .param lines; each
    must be found there, so that a renamed parameter cannot pass unnoticed.
    """
    text = (ROOT / bench).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {ROOT / match.group(1)}", body)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?m)^(\.param\b.*?\b{name}=)\S+")
        if not pattern.search(body):
            raise SimulationError(f"{bench}: no .param {name} to set")
        body = pattern.sub(lambda match: f"{match.group(1)}{value}", body, count=1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(folder, deck):
    """Run one deck in its own folder and return its log; a voided run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)

    # wait4 gives this run's own CPU time, which the CPU table of the design notes uses
    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f} s\n")

    log = (folder / "run.log").read_text()
    failures = [match.group(0).strip() for match in FAILED.finditer(log)]
    if returncode != 0 or failures:
        raise SimulationError(f"{folder}: ngspice exit {returncode}; {'; '.join(failures[:3])}")
    return log


def run_all(jobs, workers=1):
    """Run (folder, deck) pairs and return their logs in order.

    One at a time by default: signoff already runs the corners and samples of
    a bench side by side, and more ngspice runs than cores raise each one's CPU time.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def printed(log, name):
    """The value that a deck printed as `name = value`."""
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise SimulationError(f"the run printed no {name}")
    return float(match.group(1))


def main(name, work, errors):
    """Entry of a command bench: work(folder, header, netlist) gives a model or None and the figures to print.

    Any of `errors` or a failed simulation ends the bench with exit 1.
    """
    try:
        header, netlist, folder = environment()
        model, figures = work(folder, header, netlist)
    except (SimulationError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    if model is not None:
        (folder / "model.json").write_text(json.dumps(to_dict(model), indent=1))
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
