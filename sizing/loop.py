import numpy as np
from numpy.polynomial import polynomial as poly
from scipy import optimize, signal

pump_a = 320e-6
# vco_tune kvco_4000_mhz_per_v at tt; the lock points span about 0.8 to 1.25 times this over the corners
kvco_hz_per_v = 125e6
divide = 32
# R1 and the capacitors scaled from the first 14 kohm, 36 pF and 0.9 pF for the larger K_VCO, with C1 a little
# larger still so that peaking stays under 1.5 dB at both ends of the lock points' K_VCO
r1, c1, c2 = 11.5e3, 45e-12, 1.15e-12
# C3 is the oscillator's capacitance on vctrl (varactors and well decoupling, vco_tune cvctrl_ff at tt),
# so R3 is scaled to keep the planned R3 C3 of 5.0 ns; the final slices give 2.28 pF, so R3 C3 is 5.1 ns
c3 = 2.21e-12
r3 = 8.3e3 * 0.6e-12 / c3
reference_hz = 125e6
step_ps = 100.0


def open_loop():
    """Numerator and denominator of Icp Z(s) K_VCO / (N s), coefficients in rising powers of s."""
    zero1 = [1.0, r1 * c1]
    zero3 = [1.0, r3 * c3]
    shunt = poly.polyadd(poly.polyadd(c2 * poly.polymul(zero1, zero3), c1 * np.array(zero3)), c3 * np.array(zero1))
    numerator = pump_a * kvco_hz_per_v / divide * np.array(zero1)
    denominator = poly.polymul([0.0, 0.0, 1.0], shunt)
    return numerator, denominator


def gain(frequency_hz):
    numerator, denominator = open_loop()
    s = 2j * np.pi * np.asarray(frequency_hz)
    return poly.polyval(s, numerator) / poly.polyval(s, denominator)


def crossover_hz():
    return optimize.brentq(lambda f: abs(gain(f)) - 1.0, 1e4, 1e9)


def closed_loop_db(frequency_hz):
    g = gain(frequency_hz)
    return 20 * np.log10(abs(g / (1 + g)))


def bandwidth_hz():
    return optimize.brentq(lambda f: closed_loop_db(f) + 3.0103, crossover_hz(), 1e9)


def peaking_db():
    frequencies = np.logspace(4, 9, 20001)
    return max(0.0, closed_loop_db(frequencies).max())


def step_errors_ps(cycles=40):
    """t_fb - t_ref after the reference moves step_ps ahead, sampled at each reference edge."""
    numerator, denominator = open_loop()
    error = signal.lti(denominator[::-1], poly.polyadd(denominator, numerator)[::-1])
    times = np.arange(cycles) / reference_hz
    _, response = signal.step(error, T=times)
    return step_ps * response


def main():
    crossover = crossover_hz()
    margin = 180 + np.degrees(np.angle(gain(crossover)))
    errors = step_errors_ps()
    tail = errors[30:]
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"bandwidth_mhz = {bandwidth_hz() / 1e6:.3f}")
    print(f"peaking_db = {peaking_db():.3f}")
    print(f"step_tail_max_ps = {np.abs(tail).max():.2f}")
    print(f"step_tail_mean_ps = {tail.mean():.2f}")
    for cycle, value in enumerate(errors, 1):
        print(f"cycle {cycle:2d}  {value:8.2f} ps")


if __name__ == "__main__":
    main()
