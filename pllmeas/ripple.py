import numpy as np

# a window shorter than this many cycles of the tone cannot separate it from the slow drift beside it
LEAST_CYCLES = 20


def tone_peak_to_peak(time, values, frequency_hz, start, stop):
    """Peak-to-peak swing of the component at frequency_hz of values between start and stop.

    Least squares on the samples themselves, with a quadratic beside the tone to take up the slow drift, so
    a waveform sampled a few times a cycle at uneven steps reads its tone's true amplitude.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time or values not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"tone frequency must be positive, not {frequency_hz!r}")
    if not stop > start:
        raise ValueError(f"window from {start!r} to {stop!r} is empty")
    if (stop - start) * frequency_hz < LEAST_CYCLES:
        raise ValueError(f"window holds {(stop - start) * frequency_hz:.1f} cycles of the tone, fewer than {LEAST_CYCLES}")
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop:
        raise ValueError("the window reaches beyond the waveform")
    t, v = time[inside], values[inside]
    # at least four samples a cycle, or the tone aliases onto its neighbours
    if t.size < 4 * (stop - start) * frequency_hz:
        raise ValueError(f"{t.size} samples for {(stop - start) * frequency_hz:.0f} cycles of the tone")

    # tone and quadratic
    middle = (start + stop) / 2
    span = (stop - start) / 2
    x = (t - middle) / span
    angle = 2 * np.pi * frequency_hz * (t - middle)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(x), x, x * x])
    coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return 2 * float(np.hypot(coefficients[0], coefficients[1]))
