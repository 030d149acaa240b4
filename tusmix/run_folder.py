"""Bench figures, netlists and the commit of a sign-off run folder."""

import math
import re
from pathlib import Path

EXTRACTED = re.compile(r"(?m)^\*\s*(\S+), extracted by Magic\s*$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")


class RunError(RuntimeError):
    pass


def bench_folder(run, bench, corner):
    """The folder of one bench run at one corner, or None where the run has none."""
    folder = Path(run) / "spec" / bench / corner
    return folder if folder.is_dir() else None


def printed(folder, names):
    """{name: value} of the wanted names that the logs of one bench run print as `name = value`.

    signoff keeps each tool's output in FOLDER/*.log (run.log of the deck,
    command.log of a command bench, and the post-processor's). A wanted name
    whose value is no finite number, or that is printed twice with two values,
    fails, because the table cannot tell which one was judged.
    """
    wanted = {name.lower() for name in names}
    found = {}
    for log in sorted(Path(folder).glob("*.log")):
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
            match = PRINTED.match(line)
            if not match or match[1].lower() not in wanted:
                continue
            name = match[1].lower()
            try:
                value = float(match[2])
            except ValueError:
                raise RunError(f"{log}:{number}: {name} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{log}:{number}: {name} = {match[2]} is not finite")
            if found.get(name, value) != value:
                raise RunError(f"{folder}: {name} is printed as {found[name]:g} and as {value:g}")
            found[name] = value
    return found


def netlists(run, bench):
    """'extracted' or 'schematic', and the cells extracted, from the netlists that the bench's runs were given.

    An empty kind means that the bench left no run folder.
    """
    files = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not files:
        return "", []
    cells = sorted({cell for file in files for cell in EXTRACTED.findall(file.read_text(errors="replace"))})
    return ("extracted" if cells else "schematic"), cells


def run_commit(report, given=None):
    """The commit that the run was made on: the report's own, else the one given."""
    inputs = report.get("inputs")
    held = report.get("commit") or (inputs.get("commit") if isinstance(inputs, dict) else None)
    for commit in (held, given):
        if commit is not None and not COMMIT.match(str(commit)):
            raise RunError(f"{commit!r} is not a commit hash")
    if held and given and not (str(held).startswith(given) or given.startswith(str(held))):
        raise RunError(f"the report was made on commit {held}, not on {given}")
    if not (held or given):
        raise RunError("report.json names no commit; give the commit that the run was made on (--commit)")
    return str(held or given)[:7]
