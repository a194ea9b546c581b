import numpy as np


def increasing(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"no {what} edges")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{what} edge times must increase")
    return times


def errors(ref_times, fb_times, period=None):
    """Phase error t_fb - t_ref of every reference edge against its nearest feedback edge.

    A positive error means the feedback lags. The reference period is the median spacing of
    the reference edges unless given, and every pair must lie within half of it.
    """
    ref = increasing(ref_times, "reference")
    fb = increasing(fb_times, "feedback")
    if period is None:
        if ref.size < 2:
            raise ValueError("need 2 reference edges, or a period, to pair edges")
        period = float(np.median(np.diff(ref)))

    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, dtype=int)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    values = nearest - ref
    unpaired = np.flatnonzero(np.abs(values) >= period / 2)
    if unpaired.size:
        index = int(unpaired[0])
        raise ValueError(
            f"reference edge at {ref[index]:.6g} s has no feedback edge within half a period ({period / 2:.6g} s)"
        )
    return values


def worst(values):
    """The signed value of largest magnitude (the first one on a tie)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[int(np.argmax(np.abs(values)))])


def mean_offset(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(np.mean(values))


def charge_slope(first, second):
    """Net charge per second of pin offset between two (offset, charge) points of one edge and hold."""
    (offset_a, charge_a), (offset_b, charge_b) = first, second
    values = np.array([offset_a, charge_a, offset_b, charge_b], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"offsets and charges must be finite: {values.tolist()}")
    if abs(offset_b - offset_a) < 1e-12:
        raise ValueError(f"the two offsets {offset_a:.4g} and {offset_b:.4g} s lie under 1 ps apart")
    return (charge_b - charge_a) / (offset_b - offset_a)


def zero_offset(offset, charge, slope):
    """Pin offset (fb late positive) at which the net charge vanishes, from one point and the slope."""
    values = np.array([offset, charge, slope], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"offset, charge and slope must be finite: {values.tolist()}")
    if slope <= 0:
        raise ValueError(f"net charge falls as fb comes later (slope {slope:.4g} A), so up and dn are swapped")
    return offset - charge / slope
