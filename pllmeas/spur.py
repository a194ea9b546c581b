import math

import numpy as np


def samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be one-dimensional arrays of the same length")
    if t.size < 2:
        raise ValueError(f"need at least 2 samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("samples must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, v


def ripple_amplitude(t, v, frequency, start, points_per_period=1000):
    """Amplitude of the component of v at frequency, over the whole periods from start on.

    ngspice steps are uneven, so v is first resampled uniformly. A drift is taken out as the
    line through the means of the first and the last period, which leaves a sine over whole
    periods untouched; a least-squares line would take part of the sine with it.
    """
    t, v = samples(t, v)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, not {frequency!r}")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:g} s outside the data ({t[0]:g} to {t[-1]:g} s)")
    period = 1 / frequency
    periods = int(math.floor((t[-1] - start) / period * (1 + 1e-9)))
    if periods < 2:
        raise ValueError(f"need at least 2 whole periods of {period:g} s after {start:g} s, the data ends at {t[-1]:g} s")
    stop = start + periods * period
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 8 * periods:
        raise ValueError(f"{inside} samples over {periods} periods; need at least 8 a period")

    uniform = start + np.arange(periods * points_per_period) * (period / points_per_period)
    values = np.interp(uniform, t, v).reshape(periods, points_per_period)
    means = values.mean(axis=1)
    slope = (means[-1] - means[0]) / ((periods - 1) * period)
    centre = start + periods * period / 2
    ripple = values.ravel() - means.mean() - slope * (uniform - centre)
    return float(2 * abs(np.mean(ripple * np.exp(-2j * math.pi * frequency * (uniform - start)))))


def spur_dbc(gain, amplitude, frequency):
    """Reference spur in dBc at an oscillator of gain Hz/V whose control carries amplitude V at frequency.

    Narrow-band FM: each sideband is half the modulation index, gain * amplitude / frequency.
    """
    for name, value in (("gain", gain), ("amplitude", amplitude), ("frequency", frequency)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value!r}")
    return 20 * math.log10(gain * amplitude / (2 * frequency))
