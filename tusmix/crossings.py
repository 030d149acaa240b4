"""Each block's shortest bench at the crossings of the corner ranges, recorded in doc/crossings.rst.

The crossing corners live only in a throw-away copy of the project under
build/crossings, so that no sign-off row runs at them.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "ss_cold_27": dict(process="ss", vdd=2.7, temp=-20, res="wcs", cap="wcs", hbt="wcs", vddl=1.08,
                       about="ss at -20 C and 2.7 V"),
    "ff_hot_23": dict(process="ff", vdd=2.3, temp=85, res="bcs", cap="bcs", hbt="bcs", vddl=1.32,
                      about="ff at 85 C and 2.3 V"),
    "passive_wcs": dict(process="ff", vdd=2.5, temp=27, res="wcs", cap="wcs", hbt="bcs", vddl=1.2,
                        about="resistors and capacitors wcs, HBT bcs, MOS ff, 2.5 V, 27 C"),
    "passive_bcs": dict(process="ss", vdd=2.5, temp=27, res="bcs", cap="bcs", hbt="wcs", vddl=1.2,
                        about="resistors and capacitors bcs, HBT wcs, MOS ss, 2.5 V, 27 C"),
}

# block, bench, extra --at, figures worth a column
BENCHES = [
    ("signal path", "core", ["--at", "code=0,16,31", "--at", "tmax=1e-12"], ["gain_db", "iq1_ma", "ifn_dc_v", "power_mw"]),
    ("tusmix_pwr", "pwr", [], ["t_vload_off_ns", "t_vbias_off_after_vload_ns", "t_vdbias_off_after_vdet_ns",
                                "t_fc_ns", "drop_vload_mv"]),
    ("tusmix_pwr and every base", "powerdown", [], ["idd_ua", "vb_max_v", "t_lines_low_ns"]),
    ("tusmix_pdet", "pdet", [], ["out_if_v", "slope_mv_db", "lo_residue_pct", "vce_max_v", "offset_mv"]),
    ("tusmix_cmp", "comparator", [], None),
]
LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (.*)$")


def corner_entries():
    text = ""
    for name, corner in CORNERS.items():
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{corner["process"]}"\nvdd = {corner["vdd"]}\n'
                 f'temp = {corner["temp"]}\nres = "{corner["res"]}"\ncap = "{corner["cap"]}"\n'
                 f'hbt = "{corner["hbt"]}"\nparams = {{vddl = {corner["vddl"]}}}\n')
    return text


def parse(output, bench):
    """Figures by (corner with its --at settings) from the lines signoff sim prints for one bench."""
    runs = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        figures = {}
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value.split("..")[0])
            except ValueError:
                continue
        runs[match.group(2) + match.group(3).replace(".0 ", " ").replace(".0", "")] = figures
    return runs


def table(block, bench, runs, columns):
    columns = columns or sorted({name for figures in runs.values() for name in figures})
    lines = [f"{block} ({bench})", "-" * len(f"{block} ({bench})"), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Run"] + [f"     - {name}" for name in columns]
    for run in sorted(runs):
        lines.append(f"   * - {run}")
        lines += [f"     - {runs[run][name]:.4g}" if name in runs[run] else "     - missing" for name in columns]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", default="4")
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--only", nargs="*", default=None, help="benches to run again; the others keep their last sections")
    args = parser.parse_args()
    sections_folder = Path("build/crossings_sections")
    sections_folder.mkdir(parents=True, exist_ok=True)

    copy = Path("build/crossings")
    if copy.exists():
        shutil.rmtree(copy)
    subprocess.run(["rsync", "-a", "--exclude", "build/signoff", "--exclude", "build/crossings", "--exclude", ".git",
                    "./", str(copy)], check=True)
    config = copy / "signoff/tusmix.toml"
    config.write_text(config.read_text() + corner_entries())

    failed = []
    for block, bench, extra, columns in BENCHES:
        if args.only is not None and bench not in args.only:
            continue
        run = subprocess.run(["signoff", "sim", "signoff/tusmix.toml", bench, "--corner", ",".join(CORNERS),
                              "--samples", "0", "-j", args.jobs, *extra], cwd=copy, capture_output=True, text=True)
        print(run.stdout, end="")
        runs = parse(run.stdout, bench)
        missing = [corner for corner in CORNERS if not any(key.startswith(corner) for key in runs)]
        if missing:
            failed.append(f"{bench}: no figures at {', '.join(missing)}")
        rows = [line for line in run.stdout.splitlines() if line.startswith("row ") and " not met" in line]
        (sections_folder / f"{bench}.rst").write_text(
            table(block, bench, runs, columns)
            + ("\nRows missed at these corners:\n\n" + "\n".join(f"* {row}" for row in rows) + "\n"
               if rows else "\nNo row of this bench was missed at these corners.\n")
            + ("\nThis bench gave no figures at " + ", ".join(missing) + ".\n" if missing else ""))

    sections = []
    for block, bench, extra, columns in BENCHES:
        section = sections_folder / f"{bench}.rst"
        if not section.exists():
            failed.append(f"{bench}: not run")
            continue
        sections.append(section.read_text())

    corners = "\n".join(f"* {name}: {corner['about']}" for name, corner in CORNERS.items())
    Path(args.out).write_text(
        "Crossings\n=========\n\nEach block's shortest bench at the crossings of the corner ranges, schematic "
        "transistors (tusmix_core extracted), written by `make crossings` (tusmix/crossings.py). The signal path "
        "runs at a 1 ps maximum step, which reads the gain 0.1 to 0.25 dB low (doc/convergence_tt.md). The corners are:\n\n" + corners + "\n\n"
        + "\n".join(sections) + ("\nRuns that gave no figures:\n\n" + "\n".join(f"* {item}" for item in failed) + "\n"
                                 if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
