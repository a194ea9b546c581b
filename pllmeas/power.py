import numpy as np


def average_power(t, v, i, t0, t1):
    """Mean power a supply delivers over [t0, t1], positive when it delivers power.

    v is the supply voltage and i the current of its source as ngspice reports it, which is
    negative when the source delivers power, so the result is the mean of -v*i. The mean is
    a trapezoidal integral over the window, with v and i interpolated linearly at its ends.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.shape != i.shape:
        raise ValueError("t, v and i must be one-dimensional arrays of the same length")
    if t.size < 2:
        raise ValueError("need at least 2 samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if not t1 > t0:
        raise ValueError(f"empty window: t1 ({t1:g}) must be after t0 ({t0:g})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s outside the data ({t[0]:g} to {t[-1]:g} s)")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    voltage = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    current = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    power = -voltage * current
    return float(np.sum((power[1:] + power[:-1]) * np.diff(times)) / 2 / (t1 - t0))
