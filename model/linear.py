import numpy as np
from scipy import optimize, signal

from .filter import LoopFilter

HALF_POWER_DB = -10 * np.log10(2)


def loop_delay(reference_hz, divider_delay_s):
    """The PFD's sampling as half a reference period, and the dividers' delay from the oscillator to fb."""
    if not (np.isfinite(reference_hz) and reference_hz > 0):
        raise ValueError(f"reference frequency must be positive, not {reference_hz!r}")
    if not (np.isfinite(divider_delay_s) and divider_delay_s >= 0):
        raise ValueError(f"divider delay must not be negative, not {divider_delay_s!r}")
    return 0.5 / reference_hz + divider_delay_s


def open_loop(parameters, band, vctrl, delay_s=0.0):
    """G(s) = Icp/(2 pi) Z_well(s) 2 pi K(s) / (s N) e^(-s delay) at a lock point, K(s) = K_DC (1 + s a tau)/(1 + s tau).

    Icp is the mean of up and dn at vcp = vctrl, K_DC the band's slope at vctrl in Hz/V, and Z_well(s) the filter's
    transimpedance from the pump to the varactor wells.
    """
    loop_filter = LoopFilter(parameters.filter)
    icp = parameters.pump.average_a(vctrl)
    kvco = parameters.bands.gain(band, vctrl)
    if kvco <= 0:
        raise ValueError(f"K_VCO {kvco / 1e6:.1f} MHz/V is not positive in band {band} at {vctrl:.3f} V")
    if not (np.isfinite(delay_s) and delay_s >= 0):
        raise ValueError(f"loop delay must not be negative, not {delay_s!r}")
    doublet = parameters.doublet

    def gain(s):
        s = np.asarray(s, dtype=complex)
        oscillator = kvco * (1.0 if doublet is None else doublet.response(s))
        transfer = np.reshape(loop_filter.well_transimpedance(s.ravel()), s.shape)
        return icp * transfer * oscillator / s / parameters.divide * np.exp(-s * delay_s)

    return gain


def closed_loop_db(gain, frequency_hz):
    frequencies = np.asarray(frequency_hz, dtype=float)
    g = np.reshape(gain(2j * np.pi * frequencies), frequencies.shape)
    levels = 20 * np.log10(np.abs(g / (1 + g)))
    return float(levels) if levels.ndim == 0 else levels


def peaking_db(gain, low_hz=1e3, high_hz=1e10):
    """Largest closed-loop gain in dB, zero for a loop without peaking."""
    frequencies = np.logspace(np.log10(low_hz), np.log10(high_hz), 4001)
    levels = closed_loop_db(gain, frequencies)
    top = int(np.argmax(levels))
    if 0 < top < len(frequencies) - 1:
        found = optimize.minimize_scalar(lambda x: -closed_loop_db(gain, 10**x),
                                         bounds=(np.log10(frequencies[top - 1]), np.log10(frequencies[top + 1])), method="bounded")
        levels[top] = max(levels[top], -found.fun)
    return max(0.0, float(levels[top]))


def bandwidth_hz(gain, low_hz=1e3, high_hz=1e10):
    """Closed-loop -3 dB frequency, the first crossing above the peak."""
    frequencies = np.logspace(np.log10(low_hz), np.log10(high_hz), 4001)
    levels = closed_loop_db(gain, frequencies) - HALF_POWER_DB
    top = int(np.argmax(levels))
    below = np.flatnonzero(levels[top:] < 0)
    if levels[top] <= 0 or not below.size:
        raise ValueError(f"closed loop does not cross -3 dB between {low_hz:g} and {high_hz:g} Hz")
    index = top + int(below[0])
    return optimize.brentq(lambda f: closed_loop_db(gain, f) - HALF_POWER_DB, frequencies[index - 1], frequencies[index])


def step_errors(parameters, band, vctrl, step_s, cycles=40, reference_hz=125e6):
    """Linear t_fb - t_ref at each reference edge after the reference moves step_s ahead: step_s 1/(1+G) sampled."""
    loop_filter = LoopFilter(parameters.filter, parameters.doublet)
    numerator, denominator = signal.ss2tf(loop_filter.a, loop_filter.b[:, :1], loop_filter.steering[None, :], np.zeros((1, 1)))
    scale = parameters.pump.average_a(vctrl) * parameters.bands.gain(band, vctrl) / parameters.divide
    # G = scale num / (s den), so 1/(1+G) = s den / (s den + scale num)
    open_denominator = np.polymul(denominator, [1.0, 0.0])
    closed = np.polyadd(open_denominator, scale * np.trim_zeros(numerator[0], "f"))
    error = signal.lti(open_denominator, closed)
    _, response = signal.step(error, T=np.arange(cycles) / reference_hz)
    return step_s * response
