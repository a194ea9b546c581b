import numpy as np


def crossings(t, v, level, direction, hysteresis=0.0):
    """Times at which v crosses level in the given direction ("rise" or "fall").

    A crossing is counted once the waveform has been beyond level - hysteresis on the
    starting side and then beyond level + hysteresis on the other side. Samples inside the
    band, or exactly on the level, never count twice. The time is interpolated linearly at
    the last passage through level before the crossing completes.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be one-dimensional arrays of the same length")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if direction == "fall":
        v = -v
        level = -level
    elif direction != "rise":
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    state = np.zeros(v.size, dtype=int)
    state[v < level - hysteresis] = -1
    state[v > level + hysteresis] = 1
    decided = np.flatnonzero(state)
    if decided.size < 2:
        return np.array([])
    steps = np.flatnonzero((state[decided[:-1]] == -1) & (state[decided[1:]] == 1))

    times = []
    for step in steps:
        start, stop = decided[step], decided[step + 1]
        below = start + np.flatnonzero(v[start:stop] < level)[-1]
        v0, v1 = v[below], v[below + 1]
        t0, t1 = t[below], t[below + 1]
        times.append(t1 if v1 == level else t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


def frequency(times):
    """Mean frequency of a sequence of like edges, (n - 1) / (t_last - t_first)."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise ValueError(f"need at least 2 edges for a frequency, got {times.size}")
    span = times[-1] - times[0]
    if not span > 0:
        raise ValueError("edge times must increase")
    return (times.size - 1) / span
