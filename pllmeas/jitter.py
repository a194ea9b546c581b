import math

import numpy as np

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 62.5e6
GRID_POINTS = 2001
PATHS = ("output", "feedback", "shared")


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def _array(name, values, complex_ok=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _density(name, values, size=None):
    array = _array(name, values)
    if np.any(array < 0):
        raise ValueError(f"{name} holds a negative density")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} values for {size} frequencies")
    return array


def _frequencies(name, values):
    array = _array(name, values)
    if np.any(array <= 0) or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be positive and rising")
    return array


def offsets(low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ, points=GRID_POINTS):
    """Log-spaced offsets across the integration band, its ends included."""
    low, high = _positive("low offset", low_hz), _positive("high offset", high_hz)
    if high <= low or points < 2:
        raise ValueError(f"no band from {low:g} to {high:g} Hz in {points} points")
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(offset_hz, density):
    """Integral of a density over the offsets, by the trapezoid rule in ln f (f density d ln f)."""
    frequency = _frequencies("offsets", offset_hz)
    values = _density("density", density, frequency.size)
    if frequency.size < 2:
        raise ValueError("an integral needs at least 2 offsets")
    return float(np.trapezoid(values * frequency, np.log(frequency)))


def rms_jitter_s(offset_hz, ssb_per_hz, carrier_hz):
    """sigma_t = sqrt(2 integral L(f) df) / (2 pi f_c), L single-sideband in 1/Hz (not dB)."""
    carrier = _positive("carrier", carrier_hz)
    return math.sqrt(2 * integrate(offset_hz, ssb_per_hz)) / (2 * math.pi * carrier)


def band_jitter_s(ssb, carrier_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ, points=GRID_POINTS):
    """rms jitter of a carrier whose L(f) is the callable ssb, over the band on a log grid."""
    grid = offsets(low_hz, high_hz, points)
    return rms_jitter_s(grid, ssb(grid), carrier_hz)


def from_dbc(dbc_per_hz):
    return 10 ** (_array("phase noise in dBc/Hz", dbc_per_hz) / 10)


def to_dbc(ssb_per_hz):
    values = _density("phase noise", ssb_per_hz)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(values)


def divided(ssb_per_hz, ratio):
    """L of a clock divided by ratio: the phase falls by ratio, so L by ratio squared (6 dB for 2)."""
    return _density("phase noise", ssb_per_hz) / _positive("division ratio", ratio) ** 2


def ssb_from_phase(phase_density):
    """L(f) = S_phi(f)/2 for a one-sided phase density S_phi in rad^2/Hz."""
    return _density("phase density", phase_density) / 2


def phase_from_time(time_density, carrier_hz):
    """S_phi = (2 pi f_c)^2 S_x for a one-sided time-jitter density S_x in s^2/Hz."""
    return _density("time density", time_density) * (2 * math.pi * _positive("carrier", carrier_hz)) ** 2


# transfer functions from the open-loop gain G at each offset

def loop_gain(gain, offset_hz):
    """G(j 2 pi f) from a callable of s."""
    frequency = _frequencies("offsets", offset_hz)
    return _array("open-loop gain", np.reshape(gain(2j * math.pi * frequency), frequency.shape), complex_ok=True)


def oscillator_to_output(loop):
    """phi_out / phi_osc = 1/(1+G)."""
    loop = _array("open-loop gain", loop, complex_ok=True)
    return 1 / (1 + loop)


def reference_to_output(loop):
    """t_out / t_ref = G/(1+G), for a time error at the PFD's input (the reference or fb)."""
    loop = _array("open-loop gain", loop, complex_ok=True)
    return loop / (1 + loop)


def pump_to_output(loop, icp_a, divide):
    """phi_out / i_pump in rad/A = (2 pi / Icp) N G/(1+G)."""
    return 2 * math.pi / _positive("Icp", icp_a) * _positive("divide ratio", divide) * reference_to_output(loop)


def resistor_to_output(loop, to_well, tuning_hz_per_v, offset_hz):
    """phi_out / v_R in rad/V = (v_well/v_R) K(j f)/(j f) 1/(1+G), K in Hz/V with its doublet."""
    frequency = _frequencies("offsets", offset_hz)
    loop = _array("open-loop gain", loop, complex_ok=True)
    well = _array("transfer to the wells", to_well, complex_ok=True)
    tuning = _array("oscillator gain", np.broadcast_to(tuning_hz_per_v, frequency.shape), complex_ok=True)
    if not (loop.size == well.size == frequency.size):
        raise ValueError("the gain, the transfer to the wells and the offsets differ in length")
    return well * tuning / (1j * frequency) / (1 + loop)


def phase_density(source_density, transfer):
    """S_phi at the output from a one-sided source density through a transfer: |H|^2 S."""
    transfer = _array("transfer", transfer, complex_ok=True)
    return _density("source density", source_density, transfer.size) * np.abs(transfer) ** 2


# jitter of a switching point

def aliases(offset_hz, frequency_hz, density, rate_hz):
    """sum over m != 0 of S_v(|f + m f_s|): the images that sampling at f_s folds onto offset f.

    S_v is interpolated in log-log between the table's frequencies and taken as zero above its top, so the table must
    reach well past the node's bandwidth. The offsets must lie below f_s/2 and inside the table.
    """
    offset = _frequencies("offsets", offset_hz)
    table = _frequencies("noise frequencies", frequency_hz)
    values = _density("noise density", density, table.size)
    rate = _positive("edge rate", rate_hz)
    if offset[-1] >= rate:
        raise ValueError(f"offset {offset[-1]:g} Hz is not below the edge rate {rate:g} Hz")
    if rate - offset[-1] < table[0]:
        raise ValueError(f"the noise table starts at {table[0]:g} Hz, above the first image")
    orders = np.arange(1, int(table[-1] // rate) + 2)
    images = np.concatenate([orders[:, None] * rate - offset[None, :], orders[:, None] * rate + offset[None, :]])
    floor = np.log(np.maximum(values, 1e-300))
    found = np.exp(np.interp(np.log(images), np.log(table), floor, right=-np.inf))
    found[images > table[-1]] = 0.0
    return found.sum(axis=0)


def baseband(offset_hz, frequency_hz, density):
    """S_v at the offsets themselves, interpolated in log-log."""
    offset = _frequencies("offsets", offset_hz)
    table = _frequencies("noise frequencies", frequency_hz)
    values = _density("noise density", density, table.size)
    if offset[0] < table[0] or offset[-1] > table[-1]:
        raise ValueError(f"offsets {offset[0]:g} to {offset[-1]:g} Hz lie outside the noise table")
    return np.exp(np.interp(np.log(offset), np.log(table), np.log(np.maximum(values, 1e-300))))


def switching_point(offset_hz, frequency_hz, density, slew_v_per_s, path, loop, output_rate_hz, feedback_rate_hz):
    """Time-jitter density at the output (s^2/Hz) that one switching point adds, from its output voltage noise S_v.

    An edge moves by v_n/slew. Sampled at its edge rate f_s, the jitter density is the baseband S_v(f)/slew^2 plus
    the folded images S_v(|f + m f_s|)/slew^2. With H = G/(1+G):
    output (after the feedback tap): S_x = (S_base + S_alias,out)/slew^2;
    feedback (between the tap and the PFD): S_x = |H|^2 (S_base + S_alias,fb)/slew^2;
    shared (before the tap): S_x = (|1 - H|^2 S_base + S_alias,out + |H|^2 S_alias,fb)/slew^2.
    The images of the two samplings are taken as uncorrelated, and the baseband part as one signal on both paths.
    """
    if path not in PATHS:
        raise ValueError(f"path must be one of {PATHS}, not {path!r}")
    slew = _positive("slew", slew_v_per_s)
    follow = np.abs(reference_to_output(loop)) ** 2
    base = baseband(offset_hz, frequency_hz, density)
    if follow.size != base.size:
        raise ValueError("the gain and the offsets differ in length")
    if path == "output":
        total = base + aliases(offset_hz, frequency_hz, density, output_rate_hz)
    elif path == "feedback":
        total = follow * (base + aliases(offset_hz, frequency_hz, density, feedback_rate_hz))
    else:
        error = np.abs(oscillator_to_output(loop)) ** 2
        total = (error * base + aliases(offset_hz, frequency_hz, density, output_rate_hz)
                 + follow * aliases(offset_hz, frequency_hz, density, feedback_rate_hz))
    return total / slew**2


def worst(values):
    """(value, index) of the largest of values, the first on a tie."""
    if values is None:
        raise ValueError("no values")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"values must be finite and not negative: {list(array)!r}")
    index = int(np.argmax(array))
    return float(array[index]), index
