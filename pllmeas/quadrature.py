import numpy as np

PHASES = ("ph0", "ph90", "ph180", "ph270")


def edge_times(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"no {what} edges")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{what} edge times must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{what} edge times must increase")
    return times


def first_after(times, moment, what):
    index = np.searchsorted(times, moment, side="right")
    if index == times.size:
        raise ValueError(f"no {what} edge after {moment:.6g} s")
    return times[index]


def cycles(rises, start, count):
    """Rise times of ph0, ph90, ph180, ph270 and the next ph0, one row per cycle.

    The first cycle starts at the first ph0 rise after start, each phase's rise is the first
    after the one before it, and the next ph0 rise closes the cycle and starts the next one.
    A cycle that spans more than one ph0 period means the phases are out of order: with
    ph90 and ph270 swapped it spans three and every spacing still reads 90 degrees.
    """
    if count < 1:
        raise ValueError(f"need at least 1 cycle, not {count}")
    if len(rises) != len(PHASES):
        raise ValueError(f"need the rises of {', '.join(PHASES)}, got {len(rises)} sets")
    rises = [edge_times(times, f"{name} rising") for name, times in zip(PHASES, rises)]

    rows = []
    moment = first_after(rises[0], start, "ph0 rising")
    for _ in range(count):
        row = [moment]
        for name, times in zip(PHASES[1:] + PHASES[:1], rises[1:] + rises[:1]):
            row.append(first_after(times, row[-1], f"{name} rising"))
        if row[-1] != first_after(rises[0], row[0], "ph0 rising"):
            raise ValueError(f"the cycle from {row[0]:.6g} s spans more than one ph0 period; phases out of order")
        rows.append(row)
        moment = row[-1]
    return np.array(rows)


def spacings(rises, start, count):
    """Spacings ph0 to ph90, ph90 to ph180, ph180 to ph270 and ph270 to ph0 in degrees, and the worst |spacing - 90|.

    Each spacing is its sum over count whole cycles as a share of their total time.
    """
    rows = cycles(rises, start, count)
    total = rows[-1, -1] - rows[0, 0]
    degrees = 360 * np.diff(rows, axis=1).sum(axis=0) / total
    return degrees, float(np.max(np.abs(degrees - 90)))


def duty_error(rises, falls, start, count, what):
    """Worst |duty - 50 %| in percent over count whole periods from the first rise after start."""
    rises = edge_times(rises, f"{what} rising")
    falls = edge_times(falls, f"{what} falling")
    worst = 0.0
    rise = first_after(rises, start, f"{what} rising")
    for _ in range(count):
        fall = first_after(falls, rise, f"{what} falling")
        following = first_after(rises, fall, f"{what} rising")
        worst = max(worst, abs(100 * (fall - rise) / (following - rise) - 50))
        rise = following
    return worst
