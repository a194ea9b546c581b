import dataclasses

import numpy as np
from scipy import optimize

from .filter import Doublet, FilterValues

FIT_TOLERANCE = 0.03
DOUBLET_TOLERANCE = 0.01
FILTER_NAMES = ("r1", "c1", "c2", "r3", "c3", "r4", "c4")


def filter_response(values, frequency_hz):
    """Admittance at vcp and the ratios v_c1/v_cp, v_ctrl/v_cp and v_well/v_cp of the filter."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    series1 = 1 + s * values.r1 * values.c1
    if values.has_well:
        series4 = 1 + s * values.r4 * values.c4
        control_load = s * values.c3 + s * values.c4 / series4
    else:
        series4 = 1.0
        control_load = s * values.c3
    series3 = 1 + values.r3 * control_load
    admittance = s * values.c2 + s * values.c1 / series1 + control_load / series3
    return admittance, 1 / series1, 1 / series3, 1 / (series3 * series4)


def fit_filter(frequency_hz, admittance, ratio1, ratio3, ratio4, guess):
    """R1 C1 C2 R3 C3 R4 C4 fitted to an .ac of the filter; fails where the fit misses by over 3%."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    measured = [np.asarray(part, dtype=complex) for part in (admittance, ratio1, ratio3, ratio4)]
    if len(frequency_hz) < 10 or any(len(part) != len(frequency_hz) for part in measured):
        raise ValueError("the filter fit needs at least 10 frequencies with the admittance and all three ratios at each")
    if not all(np.all(np.isfinite(part)) for part in [frequency_hz, *measured]):
        raise ValueError("the filter's .ac holds values that are not finite")
    if not guess.has_well:
        raise ValueError("the filter fit needs a start with r4 and c4")

    def misfit(logs):
        model = filter_response(FilterValues(*np.exp(logs)), frequency_hz)
        return np.concatenate([np.abs(model[0] - measured[0]) / np.abs(measured[0]),
                               *(np.abs(part - data) for part, data in zip(model[1:], measured[1:]))])

    start = np.log([getattr(guess, name) for name in FILTER_NAMES])
    found = optimize.least_squares(misfit, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(misfit(found.x)))
    if worst > FIT_TOLERANCE:
        raise ValueError(f"the filter's .ac does not fit R1 C1 C2 R3 C3 R4 C4 (worst miss {worst * 100:.1f}%)")
    return FilterValues(*np.exp(found.x)), worst


def weighted_response(responses, shares):
    """Sum of the slices' varactor-voltage responses, each weighted by its share of K_VCO.

    responses and shares are keyed by slice; a share is that slice's K_VCO in Hz/V, so the weights are shares over
    their sum.
    """
    if not responses or sorted(responses) != sorted(shares):
        raise ValueError(f"slices with responses {sorted(responses)} and with shares {sorted(shares)} differ")
    values = np.array([shares[key] for key in sorted(shares)], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0) or not values.sum() > 0:
        raise ValueError(f"slice shares of K_VCO must be finite, not negative and not all zero: {shares!r}")
    lengths = {len(np.atleast_1d(responses[key])) for key in responses}
    if len(lengths) != 1:
        raise ValueError("the slices' responses differ in length")
    total = sum(shares[key] * np.asarray(responses[key], dtype=complex) for key in sorted(shares))
    return total / values.sum()


def fit_doublet(frequency_hz, response):
    """(a, tau) of (1 + s a tau)/(1 + s tau) fitted to a measured response; fails where it misses by over 0.01."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency_hz.ndim != 1 or len(frequency_hz) < 10 or response.shape != frequency_hz.shape:
        raise ValueError("the doublet fit needs at least 10 frequencies with a response at each")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(response)) and np.all(frequency_hz > 0)):
        raise ValueError("the doublet's .ac holds values that are not finite or frequencies that are not positive")
    s = 2j * np.pi * frequency_hz

    def misfit(parameters):
        fast, log_slow = parameters
        slow = np.exp(log_slow)
        return np.abs((1 + s * fast * slow) / (1 + s * slow) - response)

    # start from the response's high-frequency end and the frequency where it is halfway between its ends
    fast = float(np.clip(response[-1].real, 0.05, 1.0))
    middle = (1 + fast) / 2
    crossing = np.flatnonzero(np.diff(np.sign(response.real - middle)))
    corner = frequency_hz[crossing[0]] if crossing.size else np.sqrt(frequency_hz[0] * frequency_hz[-1])
    start = [fast, np.log(1 / (2 * np.pi * corner))]
    found = optimize.least_squares(misfit, start, bounds=([1e-3, -40.0], [1.0, 0.0]), xtol=1e-12, ftol=1e-12)
    worst = float(np.max(misfit(found.x)))
    if worst > DOUBLET_TOLERANCE:
        raise ValueError(f"the varactors' response does not fit one doublet (worst miss {worst:.3f})")
    return Doublet(float(found.x[0]), float(np.exp(found.x[1]))), worst


def least_fast(doublets):
    """The doublet with the smallest immediate fraction, and its index."""
    if not doublets:
        raise ValueError("no doublets")
    index = min(range(len(doublets)), key=lambda position: doublets[position].fast_ratio)
    return doublets[index], index
