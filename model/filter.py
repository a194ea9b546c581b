import dataclasses

import numpy as np

C1, CP, CTRL = 0, 1, 2
# below this spread, exp[a, b, c] comes from its series, which has no cancellation
SERIES_SPREAD = 1e-4
MEETING_GAP = 1e-6


@dataclasses.dataclass(frozen=True)
class FilterValues:
    """R1 C1 C2 at vcp, R3 to vctrl with C3, and R4 to the varactor wells with C4.

    A hand-written plant without the wells' own node gives r4 and c4 as None, and the oscillator then follows vctrl.
    """
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    r4: object
    c4: object

    def __post_init__(self):
        if (self.r4 is None) != (self.c4 is None):
            raise ValueError("filter r4 and c4 are given together or not at all")
        for name, value in dataclasses.asdict(self).items():
            if value is None and name in ("r4", "c4"):
                continue
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise ValueError(f"filter {name} must be positive and finite, not {value!r}")

    @property
    def has_well(self):
        return self.r4 is not None


@dataclasses.dataclass(frozen=True)
class Doublet:
    """The oscillator's gain K(s) = K_DC (1 + s a tau)/(1 + s tau): a fraction a at once, the rest with tau."""
    fast_ratio: float
    slow_s: float

    def __post_init__(self):
        if not (np.isfinite(self.fast_ratio) and 0 < self.fast_ratio <= 1):
            raise ValueError(f"doublet fast ratio must lie in (0, 1], not {self.fast_ratio!r}")
        if not (np.isfinite(self.slow_s) and self.slow_s > 0):
            raise ValueError(f"doublet time constant must be positive, not {self.slow_s!r}")

    def response(self, s):
        s = np.asarray(s, dtype=complex)
        return (1 + s * self.fast_ratio * self.slow_s) / (1 + s * self.slow_s)


def _phi(x):
    """(e^x - 1)/x, 1 at x = 0."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(x == 0, 1.0, np.expm1(x) / np.where(x == 0, 1.0, x))


def _exp_difference(x, y):
    """The divided difference exp[x, y] = (e^x - e^y)/(x - y), e^x where they meet, taken from the larger of the two."""
    return np.exp(np.maximum(x, y)) * _phi(-np.abs(x - y))


def _exp_second_difference(x, y):
    """The divided difference exp[0, x, y], taken across its widest pair, or from its series where all three meet."""
    points = np.sort(np.stack(np.broadcast_arrays(np.zeros_like(x), x, y)), axis=0)
    low, middle, high = points
    spread = high - low
    with np.errstate(divide="ignore", invalid="ignore"):
        recursion = (_exp_difference(high, middle) - _exp_difference(middle, low)) / np.where(spread > 0, spread, 1.0)
    u, v = low - middle, high - middle
    series = np.exp(middle) * (0.5 + (u + v) / 6 + (u * u + u * v + v * v) / 24)
    return np.where(spread < SERIES_SPREAD, series, recursion)


class LoopFilter:
    """The pump's filter and the oscillator's slow gain, as states advanced exactly between edges.

    The nodes are vc1, vcp, vctrl and the wells' node vwell (vctrl itself where the filter has no R4), so that
    C dv/dt = -G v + e_cp (I_pump + v_force / R_force), and a doublet adds v_slow with dv_slow/dt = (v_well - v_slow)/tau.
    While force is on, a bypass of bypass_ohm lies across R1, and G holds it too.
    The oscillator is steered by a v_well + (1 - a) v_slow, which at DC is v_well. With x the states and
    u = (pump current, force voltage), dx/dt = A x + B u, and between edges
    x(t) = e^(A t) x(0) + (integral of e^(A s) ds from 0 to t) B u, taken on the eigenvectors of the network.
    A mode whose rate meets the slow state's goes through divided differences of exp, which stay exact there.
    """

    def __init__(self, values, doublet=None, force_ohm=None, bypass_ohm=None):
        self.values = values
        self.doublet = doublet
        for name, value in (("force", force_ohm), ("bypass", bypass_ohm)):
            if value is not None and not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise ValueError(f"{name} resistance must be positive and finite, not {value!r}")
        if bypass_ohm is not None and force_ohm is None:
            raise ValueError("the r1 bypass is on only with force")
        g_force = 0.0 if force_ohm is None else 1.0 / force_ohm
        nodes = 4 if values.has_well else 3
        self.well = 3 if values.has_well else CTRL
        self.slow = nodes if doublet is not None else None
        self.size = nodes + (doublet is not None)

        # nodal equations of the network
        conductance = np.zeros((nodes, nodes))
        branches = [(C1, CP, values.r1), (CP, CTRL, values.r3)] + ([(CTRL, 3, values.r4)] if values.has_well else [])
        if bypass_ohm is not None:
            branches.append((C1, CP, bypass_ohm))
        for first, second, ohm in branches:
            conductance[[first, second], [first, second]] += 1 / ohm
            conductance[[first, second], [second, first]] -= 1 / ohm
        conductance[CP, CP] += g_force
        capacitance = np.array([values.c1, values.c2, values.c3] + ([values.c4] if values.has_well else []))
        network = -conductance / capacitance[:, None]
        drive = np.zeros((nodes, 2))
        drive[CP] = [1 / values.c2, g_force / values.c2]

        self.a = np.zeros((self.size, self.size))
        self.a[:nodes, :nodes] = network
        self.b = np.zeros((self.size, 2))
        self.b[:nodes] = drive
        self.steering = np.zeros(self.size)
        if doublet is None:
            self.steering[self.well] = 1.0
        else:
            self.a[self.slow, [self.well, self.slow]] = [1 / doublet.slow_s, -1 / doublet.slow_s]
            self.steering[[self.well, self.slow]] = [doublet.fast_ratio, 1 - doublet.fast_ratio]

        # The network's matrix is similar to a symmetric one, so its eigenvalues are real and one of them is
        # zero while force is off; the real parts drop the rounding residue.
        eigenvalues, vectors = np.linalg.eig(network)
        self.nodes = nodes
        self.rates = eigenvalues.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.still = self.rates == 0
        self.rate_divisors = np.where(self.still, 1.0, self.rates)
        if doublet is not None:
            slow_rate = -1 / doublet.slow_s
            gaps = self.rates - slow_rate
            # a mode whose rate meets the slow state's within a millionth of it is taken through divided differences
            self.meeting = np.abs(gaps) * doublet.slow_s < MEETING_GAP
            self.gap_divisors = np.where(self.meeting, 1.0, gaps)
            self.slow_rate = slow_rate

    def _integrals(self, times, rate_times):
        """The integral of e^(r s) from 0 to t for each mode rate r and time t."""
        integrals = np.expm1(rate_times) / self.rate_divisors
        if self.still.any():
            integrals[:, self.still] = times[:, None]
        return integrals

    def advance(self, state, times, current, force_v=0.0):
        """States after each of times with a constant pump current and force voltage.

        The network moves on its modes, z(t) = e^(r t) z(0) + (integral of e^(r s)) d. The slow state is
        e^(-t/tau)/tau convolved with v_well: for each mode, (e^(r t) - e^(-t/tau))/(r + 1/tau) from z(0) and the
        integral of that from d.
        """
        times = np.atleast_1d(np.asarray(times, dtype=float))
        state = np.asarray(state, dtype=float)
        nodes = self.nodes
        rate_times = np.outer(times, self.rates)
        growth = np.exp(rate_times)
        integrals = self._integrals(times, rate_times)
        start = self.inverse @ state[:nodes]
        drive = self.inverse @ (self.b[:nodes] @ np.array([current, force_v]))
        network = (growth * start + integrals * drive) @ self.vectors.T
        if self.slow is None:
            return network
        slow_times = self.slow_rate * times
        decay = np.exp(slow_times)
        first = (growth - decay[:, None]) / self.gap_divisors
        second = (integrals - (np.expm1(slow_times) / self.slow_rate)[:, None]) / self.gap_divisors
        if self.meeting.any():
            first[:, self.meeting] = times[:, None] * _exp_difference(rate_times[:, self.meeting], slow_times[:, None])
            second[:, self.meeting] = times[:, None] ** 2 * _exp_second_difference(rate_times[:, self.meeting],
                                                                                 slow_times[:, None])
        well = self.vectors[self.well] / self.doublet.slow_s
        slow = decay * state[self.slow] + (first * start + second * drive) @ well
        return np.column_stack([network, slow])

    def steer(self, states):
        """The voltage that sets the oscillator's frequency, for one state or an array of them."""
        return np.asarray(states) @ self.steering

    def _response(self, s, output):
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        systems = s[:, None, None] * np.eye(self.size) - self.a
        states = np.linalg.solve(systems, np.broadcast_to(self.b[:, 0], (s.size, self.size))[..., None])[..., 0]
        return states @ output

    def resistor_to_well(self, s, name):
        """v_well per volt of noise in series with r1, r3 or r4, force off.

        A source e in series with R from node a to node b is a current e/R drawn from a and driven into b, so
        v_well/e = (Z_b,well - Z_a,well)/R with Z_k,well the transimpedance from a current into node k.
        """
        branches = {"r1": (C1, CP), "r3": (CP, CTRL)}
        if self.values.has_well:
            branches["r4"] = (CTRL, 3)
        if name not in branches:
            raise ValueError(f"no resistor {name!r} in the filter, only {', '.join(branches)}")
        first, second = branches[name]
        capacitance = [self.values.c1, self.values.c2, self.values.c3, self.values.c4]
        drive = np.zeros(self.size)
        drive[second] = 1 / capacitance[second]
        drive[first] = -1 / capacitance[first]
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        systems = s[:, None, None] * np.eye(self.size) - self.a
        states = np.linalg.solve(systems, np.broadcast_to(drive, (s.size, self.size))[..., None])[..., 0]
        return states[:, self.well] / getattr(self.values, name)

    def transimpedance(self, s):
        """Z(s) = steering voltage / pump current, force off, the doublet included."""
        return self._response(s, self.steering)

    def well_transimpedance(self, s):
        """v_well / pump current, force off: the filter alone."""
        output = np.zeros(self.size)
        output[self.well] = 1.0
        return self._response(s, output)
