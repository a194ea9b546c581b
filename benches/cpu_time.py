#!/usr/bin/env python3
"""A deck's ngspice CPU time as cpu_s, recorded from the deck's 'shell' line and printed by the bench's post step."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench.cpu_time import main  # noqa: E402

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        sys.exit(f"cpu_time: {error}")
