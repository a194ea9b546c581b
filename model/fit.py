import dataclasses

import numpy as np
from scipy import optimize

from .filter import FilterValues

FIT_TOLERANCE = 0.03


def filter_response(values, frequency_hz):
    """Admittance at vcp and the ratios v_c1/v_cp and v_ctrl/v_cp of the third-order filter."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    series1 = 1 + s * values.r1 * values.c1
    series3 = 1 + s * values.r3 * values.c3
    admittance = s * values.c2 + s * values.c1 / series1 + s * values.c3 / series3
    return admittance, 1 / series1, 1 / series3


def fit_filter(frequency_hz, admittance, ratio1, ratio3, guess):
    """R1 C1 C2 R3 C3 fitted to an .ac of the filter; fails where the fit misses by over 3%."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    measured = [np.asarray(part, dtype=complex) for part in (admittance, ratio1, ratio3)]
    if len(frequency_hz) < 10 or any(len(part) != len(frequency_hz) for part in measured):
        raise ValueError("the filter fit needs at least 10 frequencies with admittance and both ratios at each")
    if not all(np.all(np.isfinite(part)) for part in [frequency_hz, *measured]):
        raise ValueError("the filter's .ac holds values that are not finite")

    def misfit(logs):
        model = filter_response(FilterValues(*np.exp(logs)), frequency_hz)
        return np.concatenate([
            np.abs(model[0] - measured[0]) / np.abs(measured[0]),
            np.abs(model[1] - measured[1]),
            np.abs(model[2] - measured[2]),
        ])

    start = np.log(dataclasses.astuple(guess))
    found = optimize.least_squares(misfit, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(misfit(found.x)))
    if worst > FIT_TOLERANCE:
        raise ValueError(f"the filter's .ac does not fit R1 C1 C2 R3 C3 (worst miss {worst * 100:.1f}%)")
    return FilterValues(*np.exp(found.x)), worst
