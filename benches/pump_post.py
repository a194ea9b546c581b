#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import cpu_time  # noqa: E402
from pllmeas import edges, spur, wave  # noqa: E402

WAVEFORM = "pump_spur.txt"
# the filter settles in the first four reference cycles of the locked run
SETTLE_S = 32e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    table = wave.read_table(os.path.join(folder, WAVEFORM), ["v(vctrl)", "v(gain)", "v(ref)"])
    t, vctrl = table["v(vctrl)"]
    _, gain = table["v(gain)"]
    _, ref = table["v(ref)"]

    if not np.ptp(gain) <= 1e-9 * abs(gain[0]):
        raise ValueError("v(gain) is not constant")
    level = (ref.max() + ref.min()) / 2
    rises = edges.crossings(t, ref, level, "rise")
    frequency = edges.frequency(rises[rises >= SETTLE_S])

    amplitude = spur.ripple_amplitude(t, vctrl, frequency, SETTLE_S)
    if amplitude < 1e-9:
        raise ValueError(f"no ripple on vctrl ({amplitude:.3g} V)")
    print(f"ripple_uv = {amplitude * 1e6:.5g}")
    print(f"spur_dbc = {spur.spur_dbc(float(gain[0]), amplitude, frequency):.5g}")
    cpu_time.main([])


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"pump_post: {error}")
