#!/usr/bin/env python3
"""Print a deck's ngspice CPU time as cpu_s, read from the run log."""
import os
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def cpu_seconds(text):
    times = [float(match.group(1)) for match in map(PATTERN.match, text.splitlines()) if match]
    if not times:
        raise ValueError("no 'Total analysis time' line in the log; end the deck with 'rusage time'")
    return times[-1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("cpu_time: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"cpu_time: {error}")
    try:
        print(f"cpu_s = {cpu_seconds(text):.3f}")
    except ValueError as error:
        sys.exit(f"cpu_time: {error}")


if __name__ == "__main__":
    main()
