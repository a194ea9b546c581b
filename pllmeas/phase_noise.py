"""Oscillator phase noise from the impulse sensitivity function (ISF) and device noise.

The method is that of Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC,
1998): a charge q injected at phase theta shifts the phase by Gamma(theta) q / qmax, white noise reaches the phase
through the rms of the ISF and low-frequency noise through its mean, and a cyclostationary source is handled by
folding its noise modulation function into an effective ISF.
"""
import math
from dataclasses import dataclass

import numpy as np

TWO_PI = 2 * math.pi


@dataclass(frozen=True)
class Isf:
    """A sampled ISF, theta in [0, 2 pi) ascending, with its mean and rms over the cycle."""
    theta: np.ndarray
    gamma: np.ndarray
    dc: float
    rms: float


@dataclass(frozen=True)
class EffectiveSource:
    """One noise source seen by the phase: its white density (A^2/Hz at the cycle's noisiest point), the rms of its
    effective ISF, its flicker density at 1 Hz (A^2/Hz times Hz) and the mean of its flicker effective ISF."""
    name: str
    white_a2_per_hz: float
    gamma_rms: float
    flicker_a2: float = 0.0
    gamma_dc: float = 0.0


def _vector(values, what, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{what} must be a list of at least {minimum} numbers, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a NaN or infinite value")
    return array


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be a number, not {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{what} must be positive and finite, not {value!r}")
    return number


def rising_crossings(time, values):
    """Times where values cross zero going up, by linear interpolation between samples."""
    time = _vector(time, "time", 2)
    values = _vector(values, "values", 2)
    if time.size != values.size:
        raise ValueError(f"{time.size} times against {values.size} values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def periodic_mean(theta, values):
    """Mean over the cycle of a periodic function sampled at sorted phases in [0, 2 pi), linear between samples."""
    theta = _vector(theta, "phases")
    values = _vector(values, "values")
    if theta.size != values.size:
        raise ValueError(f"{theta.size} phases against {values.size} values")
    wrapped_theta = np.append(theta, theta[0] + TWO_PI)
    wrapped = np.append(values, values[0])
    return float(np.sum((wrapped[1:] + wrapped[:-1]) / 2 * np.diff(wrapped_theta)) / TWO_PI)


def periodic_interpolate(theta, values, at):
    """Values of a periodic function sampled at sorted phases in [0, 2 pi), at other phases, linear between samples."""
    theta = _vector(theta, "phases")
    values = _vector(values, "values")
    at = _vector(at, "phases to interpolate at")
    if theta.size != values.size:
        raise ValueError(f"{theta.size} phases against {values.size} values")
    return np.interp(np.mod(at, TWO_PI), theta, values, period=TWO_PI)


def kick_shifts(kicked, reference, kick_times, skip_cycles):
    """Phase shift that each kick leaves, and the phase at which it came, from rising zero crossings.

    kicked and reference are the crossing times of the kicked run and of its unkicked twin, which start alike, so
    their n-th crossings pair up and everything but the kicks cancels in their difference. The difference is averaged
    over the crossings between one kick and the next, leaving out the first skip_cycles after each kick while the
    amplitude settles. A kick that makes later crossings come earlier advances the phase, which counts positive.
    The kick's phase is its time after the kicked run's last crossing before it, over the local period.
    """
    kicked = _vector(kicked, "kicked run's crossings", 4)
    reference = _vector(reference, "reference run's crossings", 4)
    kick_times = _vector(kick_times, "kick times")
    if np.any(np.diff(kicked) <= 0) or np.any(np.diff(reference) <= 0) or np.any(np.diff(kick_times) <= 0):
        raise ValueError("crossing and kick times must increase")
    if int(skip_cycles) != skip_cycles or skip_cycles < 0:
        raise ValueError(f"skip_cycles must be a whole number, not {skip_cycles!r}")
    count = min(kicked.size, reference.size)
    kicked, reference = kicked[:count], reference[:count]
    period = float(np.median(np.diff(reference)))
    if np.max(np.abs(kicked - reference)) > period / 4:
        raise ValueError("the kicked run's crossings stray more than a quarter period from the reference's")

    edges = [-math.inf, *kick_times, math.inf]
    means = []
    for window in range(len(edges) - 1):
        inside = np.nonzero((kicked > edges[window]) & (kicked < edges[window + 1]))[0][int(skip_cycles) if window else 0:]
        if inside.size < 1:
            raise ValueError(f"no settled crossing between kick {window - 1} and kick {window}")
        means.append(float(np.mean(kicked[inside] - reference[inside])))
    shifts = -TWO_PI * np.diff(means) / period

    phases = []
    for time in kick_times:
        before = np.nonzero(kicked < time)[0]
        if before.size < 2:
            raise ValueError(f"no full cycle of the kicked run before the kick at {time:g} s")
        local = kicked[before[-1]] - kicked[before[-2]]
        phases.append(TWO_PI * ((time - kicked[before[-1]]) / local % 1.0))
    return np.array(phases), shifts, period


def isf_from_kicks(kick_phases_rad, phase_shifts_rad, charge_c, qmax_c):
    """The ISF sampled at the kicks' phases: Gamma = shift qmax / q, sorted by phase."""
    phases = _vector(kick_phases_rad, "kick phases", 4)
    shifts = _vector(phase_shifts_rad, "phase shifts", 4)
    if phases.size != shifts.size:
        raise ValueError(f"{phases.size} kick phases against {shifts.size} phase shifts")
    charge = float(charge_c) if isinstance(charge_c, (int, float)) else math.nan
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError(f"kick charge must be finite and not zero, not {charge_c!r}")
    qmax = _positive(qmax_c, "qmax")
    phases = np.mod(phases, TWO_PI)
    order = np.argsort(phases)
    phases, gamma = phases[order], shifts[order] * qmax / charge
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two kicks came at the same phase")
    return Isf(phases, gamma, periodic_mean(phases, gamma), math.sqrt(periodic_mean(phases, gamma ** 2)))


def effective_isf(isf, theta, density):
    """Effective ISF of a cyclostationary source whose density (A^2/Hz) is sampled at phases theta.

    The noise modulation function is sqrt(density / its largest value), so the source is its largest density
    modulated by it. Returns (gamma_eff at theta, its mean, its rms, the largest density).
    """
    theta = _vector(theta, "source phases", 2)
    density = _vector(density, "source density", 2)
    if theta.size != density.size:
        raise ValueError(f"{theta.size} phases against {density.size} densities")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    if np.any(np.diff(theta) <= 0) or theta[0] < 0 or theta[-1] >= TWO_PI:
        raise ValueError("source phases must ascend within [0, 2 pi)")
    largest = float(np.max(density))
    if largest <= 0:
        raise ValueError("the source's density is zero over the whole cycle")
    gamma = periodic_interpolate(isf.theta, isf.gamma, theta) * np.sqrt(density / largest)
    return gamma, periodic_mean(theta, gamma), math.sqrt(periodic_mean(theta, gamma ** 2)), largest


def white_dbc_per_hz(sources, qmax_c, offset_hz):
    """1/f^2 phase noise, single sideband: sum of Gamma_rms^2 i^2 / (2 qmax^2 (2 pi df)^2)."""
    qmax = _positive(qmax_c, "qmax")
    offset = _positive(offset_hz, "offset")
    total = _sum_sources(sources, lambda source: source.gamma_rms ** 2 * source.white_a2_per_hz)
    if total <= 0:
        raise ValueError("no white noise reaches the phase")
    return 10 * math.log10(total / (2 * qmax ** 2 * (TWO_PI * offset) ** 2))


def flicker_dbc_per_hz(sources, qmax_c, offset_hz):
    """1/f^3 phase noise, single sideband: flicker at the offset upconverted by Gamma_dc^2."""
    qmax = _positive(qmax_c, "qmax")
    offset = _positive(offset_hz, "offset")
    total = _sum_sources(sources, lambda source: source.gamma_dc ** 2 * source.flicker_a2 / offset)
    if total <= 0:
        return -math.inf
    return 10 * math.log10(total / (2 * qmax ** 2 * (TWO_PI * offset) ** 2))


def upconverted_corner_hz(sources):
    """Offset where the 1/f^3 part meets the 1/f^2 part, for several sources together."""
    white = _sum_sources(sources, lambda source: source.gamma_rms ** 2 * source.white_a2_per_hz)
    flicker = _sum_sources(sources, lambda source: source.gamma_dc ** 2 * source.flicker_a2)
    if white <= 0:
        raise ValueError("no white noise reaches the phase")
    return flicker / white


def flicker_corner_hz(device_corner_hz, gamma_dc, gamma_rms):
    """1/f^3 corner of one source: its device 1/f corner times (Gamma_dc / Gamma_rms)^2."""
    corner = float(device_corner_hz)
    if not (math.isfinite(corner) and corner >= 0):
        raise ValueError(f"device 1/f corner must be finite and not negative, not {device_corner_hz!r}")
    rms = _positive(gamma_rms, "Gamma_rms")
    if not math.isfinite(float(gamma_dc)):
        raise ValueError(f"Gamma_dc must be finite, not {gamma_dc!r}")
    return corner * (float(gamma_dc) / rms) ** 2


@dataclass(frozen=True)
class NodeSource:
    """A slow node whose voltage noise moves the frequency: the frequency per volt of the node and its density at
    ascending offsets, thermal and flicker apart (V^2/Hz)."""
    name: str
    hz_per_v: float
    offsets_hz: tuple
    thermal_v2_per_hz: tuple
    flicker_v2_per_hz: tuple


def node_densities(source, offset_hz):
    """(thermal, flicker) density of a node source at the offsets, straight lines on log scales between its points
    and its end slopes beyond them."""
    offsets = _vector(offset_hz, "offsets")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    table = _vector(source.offsets_hz, f"{source.name}: offsets", 2)
    if np.any(table <= 0) or np.any(np.diff(table) <= 0):
        raise ValueError(f"{source.name}: offsets must be positive and ascend")
    parts = []
    for what, values in (("thermal", source.thermal_v2_per_hz), ("flicker", source.flicker_v2_per_hz)):
        density = _vector(values, f"{source.name}: {what} density", 2)
        if density.size != table.size:
            raise ValueError(f"{source.name}: {density.size} {what} densities against {table.size} offsets")
        # a node with no flicker generator at all reads zero at every offset
        if what == "flicker" and np.all(density == 0):
            parts.append(np.zeros(offsets.size))
        elif np.all(density > 0):
            parts.append(_loglog(table, density, offsets))
        else:
            raise ValueError(f"{source.name}: {what} density must be positive")
    return parts[0], parts[1]


def _loglog(table, density, offsets):
    x, y, at = np.log(table), np.log(density), np.log(offsets)
    inside = np.interp(at, x, y)
    low = y[0] + (at - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    high = y[-1] + (at - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(np.where(at < x[0], low, np.where(at > x[-1], high, inside)))


def node_phase_density(hz_per_v, v2_per_hz, offset_hz):
    """Single-sideband phase noise (1/Hz) of a frequency-modulating voltage: S_phi = K^2 S_v / f^2 one sided, and
    L = S_phi / 2."""
    gain = float(hz_per_v) if isinstance(hz_per_v, (int, float)) else math.nan
    if not math.isfinite(gain):
        raise ValueError(f"frequency per volt must be finite, not {hz_per_v!r}")
    density = np.asarray(v2_per_hz, dtype=float)
    offsets = np.asarray(offset_hz, dtype=float)
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("a node density is negative or not finite")
    if not (np.all(np.isfinite(offsets)) and np.all(offsets > 0)):
        raise ValueError("offsets must be positive and finite")
    return gain ** 2 * density / (2 * offsets ** 2)


def node_parts(source, offset_hz):
    """(thermal, flicker) single-sideband phase noise (1/Hz) of a node source at the offsets."""
    thermal, flicker = node_densities(source, offset_hz)
    return (node_phase_density(source.hz_per_v, thermal, offset_hz),
            node_phase_density(source.hz_per_v, flicker, offset_hz))


def whole_corner_hz(parts, low_hz=1.0, high_hz=1e9):
    """Offset where the flicker-born phase noise meets the thermal-born, from parts(offsets) -> (thermal, flicker)
    in 1/Hz. Their ratio must fall through 1 between low_hz and high_hz."""
    def excess(offset):
        thermal, flicker = parts(np.array([offset]))
        if not (thermal[0] > 0 and np.isfinite(thermal[0]) and np.isfinite(flicker[0]) and flicker[0] >= 0):
            raise ValueError(f"phase noise parts at {offset:g} Hz are not finite and positive")
        return math.log(max(flicker[0], 1e-300) / thermal[0])
    low, high = math.log(low_hz), math.log(high_hz)
    if not excess(low_hz) > 0:
        raise ValueError(f"flicker stays under the thermal part down to {low_hz:g} Hz")
    if not excess(high_hz) < 0:
        raise ValueError(f"flicker stays over the thermal part up to {high_hz:g} Hz")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(math.exp(middle)) > 0:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def figure_of_merit_db(dbc_per_hz, carrier_hz, offset_hz, power_w):
    """FoM = L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW)."""
    level = float(dbc_per_hz)
    if not math.isfinite(level):
        raise ValueError(f"phase noise must be finite, not {dbc_per_hz!r}")
    carrier = _positive(carrier_hz, "carrier")
    offset = _positive(offset_hz, "offset")
    power = _positive(power_w, "power")
    return level - 20 * math.log10(carrier / offset) + 10 * math.log10(power / 1e-3)


def worst(named_values):
    """(name, value) of the largest value; ties go to the first."""
    items = list(named_values.items()) if isinstance(named_values, dict) else list(named_values)
    if not items:
        raise ValueError("nothing to pick the worst of")
    for name, value in items:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name}: value must be finite, not {value!r}")
    return max(items, key=lambda item: item[1])


def _sum_sources(sources, term):
    sources = list(sources)
    if not sources:
        raise ValueError("no noise sources")
    total = 0.0
    for source in sources:
        values = (source.white_a2_per_hz, source.gamma_rms, source.flicker_a2, source.gamma_dc)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"source {source.name}: non-finite figure")
        if source.white_a2_per_hz < 0 or source.flicker_a2 < 0 or source.gamma_rms < 0:
            raise ValueError(f"source {source.name}: negative density or rms")
        total += term(source)
    return total
