"""sar_sim: the cocotb bench of tusmix_cal and its reset test, as figures."""

import json
import os
import sys
from pathlib import Path

from tusmix.sar_bench import RESET_ORDERS
from tusmix.search import ROOT, SearchError, build, read_outcomes, run

MODULE = "tusmix.sar_bench"
MAIN_TESTS = ("targets", "abort", "enable_toggle", "start_level", "request_during_search", "start_held", "power_down")
FIGURES = ("failures", "unknown_outputs", "searches", "checks")


class BenchError(RuntimeError):
    pass


def folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "sar_sim" if base else ROOT / "build" / "sar_sim"


def records_file(where):
    return Path(where) / "sar_results.jsonl"


def simulate(where):
    """The main tests in one simulation, then each reset order from time 0 in its own."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    records_file(where).unlink(missing_ok=True)
    runner = build(where)
    env = {"SAR_RESULTS": str(records_file(where))}
    outcomes = {"main": run(runner, where, MODULE, env, "main")}
    for order in RESET_ORDERS:
        outcomes[order] = run(runner, where, MODULE, dict(env, SAR_RESET_ORDER=order), f"reset_{order}")
    return outcomes


def read_records(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results file")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            record = json.loads(line)
            name = record["test"]
            counts = {figure: record[figure] for figure in FIGURES}
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}:{number}: unreadable record ({error})") from None
        if not all(isinstance(value, int) and value >= 0 for value in counts.values()):
            raise BenchError(f"{path}:{number}: counts must be whole numbers")
        if name in records:
            raise BenchError(f"{path}:{number}: a second record of {name}")
        records[name] = counts
    return records


def summarise(records, outcomes):
    """Figures of the whole bench; every test must have run and left its record."""
    expected = {name: ("main", name) for name in MAIN_TESTS}
    expected.update({f"reset_{order}": (order, "reset") for order in RESET_ORDERS})
    for name, (run_name, case) in expected.items():
        if name not in records:
            raise BenchError(f"no record of {name}")
        outcome = outcomes.get(run_name, {}).get(case)
        if outcome not in ("passed", "failed"):
            raise BenchError(f"{name}: the test {outcome or 'did not run'}")
        flagged = records[name]["failures"] + records[name]["unknown_outputs"] > 0
        if flagged != (outcome == "failed"):
            raise BenchError(f"{name}: the test {outcome}, against its record")
        if records[name]["checks"] == 0:
            raise BenchError(f"{name}: no check was made")
    unexpected = sorted(set(records) - set(expected))
    if unexpected:
        raise BenchError(f"records of unknown tests: {', '.join(unexpected)}")
    return {figure: sum(records[name][figure] for name in expected) for figure in FIGURES}


def collect(where, outcomes):
    return summarise(read_records(records_file(where)), outcomes)


def main():
    where = folder()
    try:
        outcomes = simulate(where)
        figures = collect(where, outcomes)
    except (SearchError, BenchError) as error:
        print(f"bench_sar: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
