import math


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
