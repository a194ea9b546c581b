import math

import numpy as np
from scipy import optimize


def nearest_band(frequencies, target):
    """Band whose frequency is nearest the target; frequencies maps band to Hz."""
    if not frequencies:
        raise ValueError("no band frequencies")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target must be positive, not {target!r}")
    for band, frequency in frequencies.items():
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"band {band}: frequency must be positive, not {frequency!r}")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def gain(low, high):
    """Oscillator gain in Hz/V from two (vctrl, frequency) points, low vctrl first.

    The oscillator's frequency rises with vctrl, so a gain that is not positive means swapped or
    wrong points and is refused.
    """
    try:
        (v_low, f_low), (v_high, f_high) = low, high
        values = [float(value) for value in (v_low, f_low, v_high, f_high)]
    except (TypeError, ValueError):
        raise ValueError(f"points must be (vctrl, frequency) pairs, not {low!r} and {high!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"points must be finite, not {low!r} and {high!r}")
    v_low, f_low, v_high, f_high = values
    if not v_high > v_low:
        raise ValueError(f"vctrl must rise from the first point to the second, not {v_low:g} to {v_high:g} V")
    if not (f_low > 0 and f_high > 0):
        raise ValueError(f"frequencies must be positive, not {f_low:g} and {f_high:g} Hz")
    slope = (f_high - f_low) / (v_high - v_low)
    if not slope > 0:
        raise ValueError(f"frequency does not rise with vctrl ({f_low:.6g} Hz at {v_low:g} V, {f_high:.6g} Hz at {v_high:g} V)")
    return slope


def windowed_frequencies(edges, cycles):
    """(centre time, frequency) of consecutive windows of `cycles` periods of a rising-edge sequence."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * cycles + 1 or cycles < 1:
        raise ValueError(f"need at least two windows of {cycles} cycles, got {edges.size} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increase")
    starts = np.arange(0, edges.size - cycles, cycles)
    spans = edges[starts + cycles] - edges[starts]
    return (edges[starts] + edges[starts + cycles]) / 2, cycles / spans


def step_response(flat_edges, stepped_edges, step_s, cycles=20):
    """The frequency change that a step of the control voltage at step_s gives, against an unstepped twin run.

    Both runs start alike, so everything but the step cancels in the difference of their windowed frequencies.
    The difference after the step is fitted by total - slow e^(-t/tau): returns (total, immediate, tau) with
    immediate = total - slow, in Hz and seconds, and the (time after the step, difference) points.
    """
    flat_centres, flat = windowed_frequencies(flat_edges, cycles)
    step_centres, stepped = windowed_frequencies(stepped_edges, cycles)
    count = min(flat.size, stepped.size)
    if abs(flat_centres[count - 1] - step_centres[count - 1]) > 0.5 / flat[count - 1] * cycles:
        raise ValueError("the two runs' windows drift apart by more than half a window; they are not twins")
    centres, difference = step_centres[:count], stepped[:count] - flat[:count]
    after = centres - step_s
    # windows that straddle the step hold part of both states
    span = cycles / flat[:count]
    keep = after > span
    if np.count_nonzero(keep) < 10 or np.count_nonzero(after < -span) < 2:
        raise ValueError("too few windows before or after the step")
    t, d = after[keep], difference[keep]
    total = d[-1]
    if not total > 0:
        raise ValueError(f"the stepped run ends {total / 1e6:.3f} MHz below its twin; the runs are swapped or the step falls")

    def misfit(parameters):
        final, immediate, tau = parameters
        return final - (final - immediate) * np.exp(-t / tau) - d

    found = optimize.least_squares(misfit, [total, d[0], (t[-1] - t[0]) / 4],
                                   bounds=([0, 0, 1e-12], [np.inf, np.inf, 10 * t[-1]]))
    final, immediate, tau = found.x
    return final, immediate, tau, (t, d)


def frequency_slope(edges, cycles, start, stop):
    """Slope in Hz/s of the frequency of the rising edges from start to stop, a straight line through its windows.

    The edges between start and stop are cut into consecutive windows of `cycles` periods, each read as cycles over
    its span at its centre time. At least three windows are needed, so that the line has a residual.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edges must be a one-dimensional sequence of times")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increase")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"the span must run forward, not from {start!r} to {stop!r}")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise ValueError(f"a window must hold a whole number of periods, not {cycles!r}")
    inside = edges[(edges >= start) & (edges <= stop)]
    windows = (inside.size - 1) // cycles
    if windows < 3:
        raise ValueError(f"{inside.size} edges from {start:.6g} to {stop:.6g} s make {max(windows, 0)} windows of "
                         f"{cycles} periods; the slope needs at least 3")
    marks = inside[: windows * cycles + 1 : cycles]
    centres = (marks[1:] + marks[:-1]) / 2
    frequencies = cycles / np.diff(marks)
    return float(np.polyfit(centres - centres.mean(), frequencies, 1)[0])
