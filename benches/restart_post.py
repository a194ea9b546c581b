#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench import cpu_time  # noqa: E402
from pllbench.settings import number, setting  # noqa: E402
from pllmeas import restart, wave  # noqa: E402

WAVEFORM = "restart.dat"
NAMES = ["swing", "v(vb_osc)", "v(bias_en)"]


def main():
    folder = setting("SIGNOFF_DIR")
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    table = wave.read_table(os.path.join(folder, WAVEFORM), NAMES)
    t = table["swing"][0]
    result = restart.restart(t, *(table[name][1] for name in NAMES), vdd)

    # a quantity still moving near the run's end reads as the whole span, which no row can pass
    for name in ("swing", "vb_osc", "restart"):
        value = result[f"{name}_s"]
        if value is None:
            print(f"note: {name} has not settled {restart.HOLD_S * 1e9:.0f} ns before the run's end")
            value = result["span_s"]
        print(f"{name}_us = {value * 1e6:.4g}")
    cpu_time.main([])


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"restart_post: {error}")
