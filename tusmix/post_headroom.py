"""Highest collector-emitter voltage over the headroom transients, of any HBT.

The deck prints one line `hbt DEVICE VCE_MAX` for every npn13G2 after each of
its runs; this takes each device's highest, then the worst device, and fails
when a device of the netlists has no line.
"""

import re
import sys

from tusmix.hbts import hbts
from tusmix.waveform import run_dir

HBT = re.compile(r"^hbt\s+(\S+)\s+(\S+)\s*$")


class LogError(RuntimeError):
    pass


def worst(log_text, devices):
    highest = {}
    for line in log_text.splitlines():
        match = HBT.match(line.strip())
        if match:
            device, value = match.group(1), float(match.group(2))
            highest[device] = max(value, highest.get(device, value))
    missing = sorted(set(devices) - set(highest))
    if missing:
        raise LogError(f"no VCE for {', '.join(missing)}")
    device = max(highest, key=highest.get)
    return device, highest[device]


def main():
    try:
        device, value = worst((run_dir() / "run.log").read_text(), [name for name, *_ in hbts()])
    except (OSError, LogError, ValueError) as error:
        print(f"post_headroom: {error}", file=sys.stderr)
        return 1
    print(f"vce_max_v = {value:.4f}")
    print(f"highest VCE at {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
