import numpy as np


def quadratic_through(points):
    """Coefficients (c0, c1, c2) of y = c0 + c1 x + c2 x^2 through three points (x, y)."""
    if len(points) != 3:
        raise ValueError(f"a quadratic needs three points, not {len(points)}")
    x, y = np.array(points, dtype=float).T
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError(f"points not finite: {points!r}")
    if len(set(np.round(x, 9))) != 3:
        raise ValueError(f"three distinct x values needed, not {sorted(x)}")
    return np.linalg.solve(np.vander(x, 3, increasing=True), y)


class BandTable:
    """Oscillator frequency f(band, vctrl), a quadratic through three measured points in each band.

    A band measured at one point only (a band the reference range does not use, known at vdd/2 for the search) takes
    the shape c1, c2 of the nearest band measured at three points, moved to pass through its point. Its window is that
    one point, so pick_band never lands in it, and `borrowed` lists it.
    """

    def __init__(self, points):
        if not points:
            raise ValueError("no bands in the oscillator table")
        curves = {int(band): list(curve) for band, curve in points.items()}
        full = sorted(band for band, curve in curves.items() if len(curve) != 1)
        if not full:
            raise ValueError("no band of the oscillator table is measured at three points")
        self.coefficients = {band: quadratic_through(curves[band]) for band in full}
        self.borrowed = {}
        for band in sorted(set(curves) - set(full)):
            (v, f), = curves[band]
            if not (np.isfinite(v) and np.isfinite(f)):
                raise ValueError(f"point not finite in band {band}: {curves[band]!r}")
            donor = min(full, key=lambda other: (abs(other - band), other))
            _, c1, c2 = self.coefficients[donor]
            self.coefficients[band] = np.array([f - c1 * v - c2 * v**2, c1, c2])
            self.borrowed[band] = donor
        self.window = {band: (min(v for v, _ in curve), max(v for v, _ in curve)) for band, curve in curves.items()}

    def _band(self, band):
        if band not in self.coefficients:
            raise ValueError(f"band {band} is not in the oscillator table (bands {sorted(self.coefficients)})")
        return self.coefficients[band]

    def frequency(self, band, vctrl):
        c0, c1, c2 = self._band(band)
        return c0 + c1 * vctrl + c2 * vctrl**2

    def gain(self, band, vctrl):
        _, c1, c2 = self._band(band)
        return c1 + 2 * c2 * vctrl

    def ends(self, band):
        low, high = self.window[band]
        return self.frequency(band, low), self.frequency(band, high)

    def control_for(self, band, target_hz):
        """vctrl inside the band's measured window where f = target_hz, or None."""
        c0, c1, c2 = self._band(band)
        low, high = self.window[band]
        roots = np.roots([c2, c1, c0 - target_hz]) if abs(c2) > 0 else np.array([(target_hz - c0) / c1])
        inside = [root.real for root in np.atleast_1d(roots) if abs(root.imag) < 1e-12 and low - 1e-9 <= root.real <= high + 1e-9]
        return min(inside, key=lambda v: abs(v - (low + high) / 2)) if inside else None

    def pick_band(self, target_hz):
        """Band whose window holds the target with vctrl nearest its middle."""
        best = None
        for band in sorted(set(self.coefficients) - set(self.borrowed)):
            vctrl = self.control_for(band, target_hz)
            if vctrl is None:
                continue
            low, high = self.window[band]
            score = abs(vctrl - (low + high) / 2)
            if best is None or score < best[0]:
                best = (score, band, vctrl)
        if best is None:
            raise ValueError(f"no band reaches {target_hz / 1e9:.4f} GHz inside its window")
        return best[1], best[2]


class Pump:
    """Pump currents Icp_up(vcp) and Icp_dn(vcp), quadratics through three measured points each."""

    def __init__(self, up_points, down_points):
        self.up = quadratic_through(up_points)
        self.down = quadratic_through(down_points)
        for name, points in (("up", up_points), ("dn", down_points)):
            if any(current <= 0 for _, current in points):
                raise ValueError(f"pump {name} current must be positive: {points!r}")

    def up_a(self, vcp):
        return self.up[0] + self.up[1] * vcp + self.up[2] * vcp**2

    def down_a(self, vcp):
        return self.down[0] + self.down[1] * vcp + self.down[2] * vcp**2

    def average_a(self, vcp):
        return (self.up_a(vcp) + self.down_a(vcp)) / 2
