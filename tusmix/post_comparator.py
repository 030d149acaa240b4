"""Offset figure of the comparator bench."""

import sys

from tusmix.offset import OffsetError, offset_from_table
from tusmix.waveform import WaveformError, read_table, run_dir


def main():
    path = run_dir() / "ramp.txt"
    try:
        table = read_table(path, required=("time", "diff", "clock", "decision"))
        offset = offset_from_table(table)
    except (WaveformError, OffsetError) as error:
        print(f"post_comparator: {path}: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
