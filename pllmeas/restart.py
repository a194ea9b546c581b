import numpy as np

from .edges import crossings

WINDOW_S = 1e-9
FINAL_S = 20e-9
SWING_BAND = 0.10
BIAS_BAND = 0.01
# a node counts as settled only if it has been seen to stay settled this long before the run ends
HOLD_S = 100e-9
MIN_SWING_V = 0.2


def _arrays(t, *values):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("time must be a one-dimensional, strictly increasing array of at least 2 points")
    arrays = [np.asarray(v, dtype=float) for v in values]
    for v in arrays:
        if v.shape != t.shape:
            raise ValueError("every vector must have one value for each time point")
        if not np.all(np.isfinite(v)):
            raise ValueError("a vector holds a value that is not finite")
    return t, arrays


def _windows(t, width):
    if not width > 0:
        raise ValueError("window width must be positive")
    count = int((t[-1] - t[0]) // width)
    if count < 1:
        raise ValueError("the run is shorter than one window")
    return t[0] + width * np.arange(1, count + 1)


def window_peaks(t, v, width=WINDOW_S):
    """Largest |v| in each whole window of the given width from t[0]; returns (window ends, peaks)."""
    t, (v,) = _arrays(t, v)
    ends = _windows(t, width)
    peaks = []
    for end in ends:
        inside = (t > end - width) & (t <= end)
        if not inside.any():
            raise ValueError(f"no sample in the window ending at {end:.4g} s")
        peaks.append(np.max(np.abs(v[inside])))
    return ends, np.array(peaks)


def window_means(t, v, width=WINDOW_S):
    """Time average of v, linearly interpolated, over each whole window of the given width from t[0]."""
    t, (v,) = _arrays(t, v)
    ends = _windows(t, width)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    at_ends = np.interp(ends, t, integral)
    at_starts = np.interp(ends - width, t, integral)
    return ends, (at_ends - at_starts) / width


def settle_time(times, values, final, band):
    """Earliest time after which every value stays within band * |final| of final, or None if the last does not."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0 or times.shape != values.shape:
        raise ValueError("settling needs matching, non-empty times and values")
    outside = np.flatnonzero(np.abs(values - final) > band * abs(final))
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def enable_time(t, enable, vdd):
    """The enable's last rise through vdd/2, which must follow a fall."""
    t, (enable,) = _arrays(t, enable)
    rises = crossings(t, enable, vdd / 2, "rise")
    falls = crossings(t, enable, vdd / 2, "fall")
    if rises.size == 0:
        raise ValueError("bias_en never rises")
    if falls.size == 0 or falls[0] > rises[-1]:
        raise ValueError("bias_en does not fall before its last rise")
    return float(rises[-1])


def restart(t, swing, vb_osc, enable, vdd):
    """Times from bias_en's rise to the tank's swing and vb_osc each settling, and the later of the two.

    Returns a dict of seconds after the rise (swing_s, vb_osc_s and restart_s, the later), and the span of the run
    after the rise (span_s). A quantity that has not stayed settled for HOLD_S before the run ends reads None, as does
    a swing under MIN_SWING_V at the end, and restart_s is then None too.
    """
    t, (swing, vb_osc, enable) = _arrays(t, swing, vb_osc, enable)
    start = enable_time(t, enable, vdd)
    span = t[-1] - start
    last_settled = t[-1] - HOLD_S
    if span < HOLD_S + FINAL_S:
        raise ValueError(f"the run ends {span * 1e9:.1f} ns after bias_en rises, too soon to judge settling")

    ends, peaks = window_peaks(t, swing)
    after = ends - WINDOW_S >= start
    final_swing = np.median(peaks[ends > t[-1] - FINAL_S])
    swing_at = None
    if final_swing >= MIN_SWING_V:
        swing_at = settle_time(ends[after], peaks[after], final_swing, SWING_BAND)

    ends, means = window_means(t, vb_osc)
    after = ends - WINDOW_S >= start
    final_bias = np.mean(means[ends > t[-1] - FINAL_S])
    if not final_bias > 0:
        raise ValueError(f"vb_osc ends at {final_bias:.3g} V")
    bias_at = settle_time(ends[after], means[after], final_bias, BIAS_BAND)

    result = {"span_s": span}
    for name, moment in (("swing_s", swing_at), ("vb_osc_s", bias_at)):
        result[name] = None if moment is None or moment > last_settled else moment - start
    settled = [result["swing_s"], result["vb_osc_s"]]
    result["restart_s"] = None if None in settled else max(settled)
    return result
