"""The datasheet's figures tables from a sign-off run."""

import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from tusmix.run_folder import RunError, bench_folder, netlists, printed, run_commit

CONFIG = "signoff/tusmix.toml"
OUT = "doc/datasheet_figures.rst"

# figures that the behavioural model gives, though its benches also run transistors to fit it
MODEL_FIGURES = re.compile(r"^((model|trim)\.(gain_db_code\d+|step_max_db|range_db|reversals|p1db_model_dbm|target_code)"
                           r"|trim\.(code|code_distance|model_\w+)|spread\.(gain_db|code|target_code))$")

# receiver figures that no row judges: figure, title, unit
RECEIVER = (
    ("mixer.lo_at_if_mv", "LO leakage at the IF port, amplitude at 21.6 GHz, code 16", "mV"),
    ("mixer.if_h2_dbc", "Second IF harmonic (4.8 GHz) against the IF tone, RF -40 dBm, code 16", "dBc"),
    ("mixer.if_h3_dbc", "Third IF harmonic (7.2 GHz) against the IF tone, RF -40 dBm, code 16", "dBc"),
    ("trim.p1db_model_dbm", "Input 1 dB compression at code 16, from the model's fit at -32 dBm (absent where the fit lost no gain there)", "dBm"),
    ("model.nf_db", "SSB noise figure estimate, code 16", "dB"),
    ("trim.fit_gain_db_code0", "Conversion gain at code 0, RF -40 dBm", "dB"),
    ("trim.fit_gain_db_code8", "Conversion gain at code 8, RF -40 dBm", "dB"),
    ("trim.fit_gain_db_code24", "Conversion gain at code 24, RF -40 dBm", "dB"),
    ("trim.fit_gain_db_code31", "Conversion gain at code 31, RF -40 dBm", "dB"),
    ("trim.code", "Trim code that the search ends on", ""),
)
SUPPLY = (
    ("mixer.power_mw", "Listening (EN high, CAL low), VDD and VDDL, code 16, LO on", "mW"),
    ("mixer.load_ma", "Listening, load current through RL", "mA"),
    ("mixer.follower_ma", "Listening, IF follower and its sink reference", "mA"),
    ("pdet.vdet_ma", "Calibration (CAL high), added by the two detectors through VDET", "mA"),
    ("powerdown.idd_vdd_ua", "Power-down (EN low), VDD, LO, RF and CLK off", "uA"),
    ("powerdown.idd_vddl_ua", "Power-down (EN low), VDDL", "uA"),
    ("pwr.idd_pd_novddl_ua", "Power-down with VDDL absent, VDD of tusmix_pwr alone", "uA"),
)
GAIN_CODES = range(32)

# tusmix_cal: steps of the search, and the two-flop start synchroniser with the edge that takes the request
SAR_CLOCK_HZ = 50e6
SAR_STEPS = 5
SAR_STEP_CLOCKS = 64
SAR_START_CLOCKS = 3

STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+): ")
NOT_RUN = "not run"
SUFFIXES = {"db": "dB", "dbm": "dBm", "v": "V", "mv": "mV", "ns": "ns", "mw": "mW", "ua": "uA", "ma": "mA", "pct": "%"}


class DatasheetError(RunError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    origin: str
    figure: str = ""
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = None
    samples: int = 0
    statistic: str = "worst"
    at: dict = dataclasses.field(default_factory=dict)
    formula: str = ""

    @property
    def goal(self):
        return bool(self.formula) or not self.figure.count(".")

    @property
    def bench(self):
        return "" if self.goal else self.figure.partition(".")[0]


# Configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root="."):
    """Corner names and rows. Rows of an included file are the specification's, the file's own are the project's."""
    corners, rows = {}, []

    def take(file, origin):
        data = read_toml(file)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            take(Path(root) / name, "specification")
        corners.update((corner["name"], corner.get("process", "")) for corner in data.get("corner", []))
        for entry in data.get("spec", []):
            fields = {key: entry[key] for key in ("figure", "about", "unit", "min", "max", "stretch", "corners",
                                                  "samples", "statistic", "at") if key in entry}
            rows.append(Row(entry["name"], origin, **fields))
        for entry in data.get("goal", []):
            unit = SUFFIXES.get(entry["figure"].rpartition("_")[2].lower(), "")
            rows.append(Row(entry["figure"], origin, figure=entry["figure"], formula=entry.get("value", ""),
                            min=entry.get("min"), max=entry.get("max"), unit=unit))

    take(path, "project")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    return corners, rows


# Run

def load_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report; run 'signoff run {CONFIG}' first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a JSON report ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a sign-off report")
    missing = [key for key in ("verdict", "not_run", "figures", "checks") if key not in report]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not {"status", "items", "notes"} <= check.keys():
            raise DatasheetError(f"{path}: check {name} lacks its status, items or notes")
    return report


def check_of(report, name):
    """The check's result, or None where the run left it out. A check that is neither is a broken report."""
    if name in report["checks"]:
        return report["checks"][name]
    if name in report["not_run"]:
        return None
    raise DatasheetError(f"report.json has no {name} check and does not list it as not run")


def load_values(run, rows):
    """{row name: [(where, value)]} from the spec check's values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no values, though report.json has the spec check")
    known = {row.name for row in rows}
    values = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, [])
        if header[:3] != ["row", "where", "value"]:
            raise DatasheetError(f"{path}: header is {','.join(header)}, not row,where,value,...")
        for number, line in enumerate(table, start=2):
            if len(line) != len(header):
                raise DatasheetError(f"{path}:{number}: {len(line)} fields, header has {len(header)}")
            name, where, text = line[:3]
            if name not in known:
                raise DatasheetError(f"{path}:{number}: row {name} is not in the configuration")
            if not where.strip():
                raise DatasheetError(f"{path}:{number}: row {name} names no corner")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {text} is not finite")
            values.setdefault(name, []).append((where, value))
    return values


def corner_of(where):
    """'tt', 'slow vdd=2.7', 'tt sample 3' and 'tt, sigma of 30 samples' all name their corner first."""
    return where.split()[0].rstrip(",")


def source(run, row, rows):
    """Model, schematic or extracted, and the cells that the bench simulated as extracted.

    A transistor figure is read from the netlists that the run gave its bench, so
    a run on the schematics says so. A goal takes the sources of the rows in its formula.
    """
    if row.goal:
        named = [other for name in re.findall(r"\bspec\.(\w+)", row.formula) for other in rows if other.name == name]
        return ", ".join(sorted({source(run, other, rows)[0] for other in named} - {""})), []
    return figure_source(run, row.figure)


def figure_source(run, figure):
    bench = figure.partition(".")[0]
    kind, cells = netlists(run, bench)
    if kind and MODEL_FIGURES.match(figure):
        return "model", []
    return kind, cells


# Table

def number(value):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3g}"


def limit(row):
    if row.min is not None and row.max is not None:
        text = f"{number(row.min)} to {number(row.max)}"
    elif row.min is not None:
        text = f"at least {number(row.min)}"
    elif row.max is not None:
        text = f"at most {number(row.max)}"
    else:
        text = "none"
    return text + " (stretch)" * row.stretch


def title(row):
    text = row.about or row.name
    if row.goal:
        text = f"``{row.name} = {row.formula}``" if row.formula else f"``{row.name}``"
    conditions = [condition(name, value) for name, value in row.at.items()]
    if row.samples:
        conditions.append(f"{row.statistic} of {row.samples} samples" if row.statistic != "worst" else f"{row.samples} samples")
    return text + "".join(f", {words}" for words in conditions)


def condition(name, value):
    units = {"vdd": "V", "temp": "C"}
    values = value if isinstance(value, list) else [value]
    return ("at " if name in units else f"{name} ") + " and ".join(f"{one:g}" if isinstance(one, (int, float)) else str(one)
                                                             for one in values) + f" {units.get(name, '')}".rstrip()


def asked(row, corners):
    """The corners that a row runs at. Samples with no corners named run at the typical corner only."""
    if row.corners:
        return row.corners
    if row.samples:
        return [name for name, process in corners.items() if process == "tt"][:1]
    return list(corners)


def cells_of(row, corners, found):
    """One text a corner: the value, the range of samples or conditions, not run, or empty where the row does not ask."""
    texts = []
    for corner in corners:
        numbers = [value for where, value in found if corner_of(where) == corner]
        if numbers:
            low, high = min(numbers), max(numbers)
            texts.append(number(low) if low == high else f"{number(low)} to {number(high)}")
        else:
            texts.append(NOT_RUN if corner in asked(row, corners) else "")
    return texts


def spec_status(row, check, found):
    if check is None:
        return NOT_RUN
    if row.stretch:
        words = [match[2] for match in map(STRETCH_NOTE.match, check["notes"]) if match and match[1] == row.name]
        return "stretch, " + (words[0] if found and words else NOT_RUN if not found else "not judged")
    items = [item for item in check["items"] if item["name"] == row.name or item["name"].startswith(row.name + "/")]
    if not items:
        if any(item["name"] == "run" for item in check["items"]):
            return NOT_RUN
        raise DatasheetError(f"report.json judges no row {row.name}, which the configuration holds")
    if any(item["status"] == "pass" for item in items) and not found:
        raise DatasheetError(f"report.json passes row {row.name}, but values.csv has no value for it")
    return status_word(items, found)


def goal_status(row, check, value):
    if check is None:
        return NOT_RUN
    items = [item for item in check["items"] if item["name"] in (row.name, f"{row.name}/min", f"{row.name}/max")]
    if not items:
        return "measured" if value is not None else NOT_RUN
    return status_word(items, value is not None)


def status_word(items, found):
    word = "met" if all(item["status"] == "pass" for item in items) else "missed" if found else NOT_RUN
    return word + " (pending)" * any("pending" in item for item in items)


def bench_values(run, corners, figures):
    """{figure: {corner: value}} of bench figures read from the logs of each run; absent where not run."""
    benches = {}
    for figure in figures:
        bench, _, name = figure.partition(".")
        benches.setdefault(bench, []).append(name)
    values = {figure: {} for figure in figures}
    for bench, names in benches.items():
        for corner in corners:
            folder = bench_folder(run, bench, corner)
            found = printed(folder, names) if folder else {}
            for name in names:
                if name.lower() in found:
                    values[f"{bench}.{name}"][corner] = found[name.lower()]
    return values


def bench_rows(run, corners, entries):
    """Table rows of figures that no row judges: measured where the run printed them, else not run."""
    values = bench_values(run, corners, [figure for figure, _, _ in entries])
    rows = []
    for figure, about, unit in entries:
        found = values[figure]
        texts = [number(found[corner]) if corner in found else NOT_RUN for corner in corners]
        kind, _ = figure_source(run, figure)
        rows.append([about, unit, "none", *texts, "measured" if found else NOT_RUN, kind if found else "", f"``{figure}``"])
    return rows


def gain_law_rows(run, corners):
    values = bench_values(run, corners, [f"trim.gain_db_code{code}" for code in GAIN_CODES])
    return [[str(code), *(number(values[f"trim.gain_db_code{code}"][corner])
                          if corner in values[f"trim.gain_db_code{code}"] else NOT_RUN for corner in corners)]
            for code in GAIN_CODES]


def calibration_clocks():
    return SAR_START_CLOCKS + SAR_STEPS * SAR_STEP_CLOCKS


def calibration_time_s(clock_hz=SAR_CLOCK_HZ):
    return calibration_clocks() / clock_hz


def list_table(caption, header, rows):
    lines = ["", f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines += [f"   * - {escape(cells[0])}", *(f"     - {escape(cell)}".rstrip() for cell in cells[1:])]
    return lines


def table(run, config=CONFIG, root=".", commit=None):
    """The figures tables in reStructuredText."""
    corners, rows = load_config(config, root)
    report = load_report(run)
    commit = run_commit(report, commit)
    spec, goals = check_of(report, "spec"), check_of(report, "goals")
    ran_spec = spec is not None and not any(item["name"] == "run" for item in spec["items"])
    values = load_values(run, rows) if ran_spec else {}
    if spec is not None:
        known = {row.name for row in rows} | {"run", "corners"}
        strange = sorted({item["name"].split("/")[0] for item in spec["items"]} - known)
        if strange:
            raise DatasheetError(f"report.json judges rows that {config} does not hold: {', '.join(strange)}")

    groups = {"specification": [], "project": []}
    extracted = set()
    for row in rows:
        kind, cells = source(run, row, rows)
        extracted.update(cells)
        if row.goal:
            value = report["figures"].get(row.name) if goals is not None else None
            texts = [number(value) if value is not None else NOT_RUN] + [""] * (len(corners) - 1)
            status, bench = goal_status(row, goals, value), "goal"
        else:
            found = values.get(row.name, [])
            if found and not kind:
                raise DatasheetError(f"values.csv has row {row.name}, but bench {row.bench} left no run folder")
            texts = cells_of(row, corners, found)
            status, bench = spec_status(row, spec, found), f"``{row.figure}``"
        groups[row.origin].append([title(row), row.unit, limit(row), *texts, status, kind, bench])
    for figure, _, _ in RECEIVER + SUPPLY:
        extracted.update(figure_source(run, figure)[1])

    lines = [".. Generated by tusmix/datasheet.py from the report.json of the sign-off run named below; "
             "edit the generator, not this file.", ""]
    lines.append(f"These figures come from the sign-off run of commit {commit} "
                 f"(signoff {report.get('version', 'unknown')}, verdict {report['verdict']}).")
    if extracted:
        cells = sorted(extracted)
        lines.append(f"Extracted means that {' and '.join([', '.join(cells[:-1]), cells[-1]] if len(cells) > 1 else cells)} "
                     f"{'were' if len(cells) > 1 else 'was'} simulated as extracted from the layout, "
                     "and the other blocks from their schematics.")
    lines.append("Where a row has mismatch samples, each corner gives the range of its samples. "
                 "A goal's figure spans every corner and stands in the first column. "
                 "A figure that this run did not make reads not run.")
    if spec is not None and not ran_spec:
        lines.append(f"The spec check could not run: {spec['items'][0]['text']}")

    header = ["Figure", "Unit", "Limit", *corners, "Status", "Source", "Bench"]
    for origin, caption in (("specification", "Rows of the specification"), ("project", "Project rows")):
        if groups[origin]:
            lines += list_table(caption, header, groups[origin])
    lines += list_table("Receiver figures", header, bench_rows(run, corners, RECEIVER))
    lines += list_table("Supply by mode", header, bench_rows(run, corners, SUPPLY))

    law_source = figure_source(run, "trim.gain_db_code0")[0] or NOT_RUN
    lines += ["", f"The gain law below is the model as the trim bench fits it (source: {law_source}), at RF -40 dBm "
                  "with the LO on. "
                  "The model is fitted to transistor runs at codes 0, 8, 24 and 31, which the receiver figures give."]
    lines += list_table("Gain against code (dB)", ["Code", *corners], gain_law_rows(run, corners))

    clocks = calibration_clocks()
    lines += ["", f"A trim search of tusmix_cal takes {clocks} clocks from the start request to CAL falling, "
                  f"{calibration_time_s() * 1e6:.2f} us at the {SAR_CLOCK_HZ / 1e6:g} MHz SAR clock. "
                  f"That is {SAR_STEPS} steps of {SAR_STEP_CLOCKS} clocks after {SAR_START_CLOCKS - 1} clocks "
                  "of the start synchroniser and the clock that takes the request. "
                  "tusmix/datasheet.py computes it from these constants of the RTL, so it is no figure of this run."]
    return "\n".join(lines) + "\n"


def escape(text):
    return re.sub(r"([*|\\])", r"\\\1", text) if "``" not in text else text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/tusmix")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--root", default=".", help="folder that the configuration's include is relative to")
    parser.add_argument("--commit", help="commit that the run was made on, where report.json does not name it")
    parser.add_argument("--out", default=OUT, help="file to write, or - for standard output")
    args = parser.parse_args(argv)
    try:
        text = table(args.run, args.config, args.root, args.commit)
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if args.out == "-":
        sys.stdout.write(text)
    else:
        Path(args.out).write_text(text)
        print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
