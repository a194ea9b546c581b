import dataclasses

import numpy as np


@dataclasses.dataclass(frozen=True)
class FilterValues:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for name, value in dataclasses.asdict(self).items():
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"filter {name} must be positive and finite, not {value!r}")


class LoopFilter:
    """Third-order filter: R1 C1 in series and C2 from vcp, R3 to vctrl, C3 on vctrl.

    The state is x = (v_c1, v_cp, v_ctrl) and the inputs u = (pump current, force voltage), so
    dx/dt = A x + B u. Between edges u is constant and the state moves exactly as
    x(t) = e^(A t) x(0) + (integral of e^(A s) ds from 0 to t) B u, taken on the eigenvectors of A.
    """

    def __init__(self, values, force_ohm=None):
        self.values = values
        r1, c1, c2, r3, c3 = dataclasses.astuple(values)
        g_force = 0.0 if force_ohm is None else 1.0 / force_ohm
        self.a = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
            [1 / (r1 * c2), -(1 / r1 + 1 / r3 + g_force) / c2, 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        self.b = np.array([[0.0, 0.0], [1 / c2, g_force / c2], [0.0, 0.0]])
        # A is similar to a symmetric matrix (an RC network), so its eigenvalues are real and
        # one of them is zero while force is off; the real parts drop the rounding residue.
        eigenvalues, vectors = np.linalg.eig(self.a)
        self.rates = eigenvalues.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)

    def transitions(self, times):
        """e^(A t) and its integral for each t, as arrays of shape (len(times), 3, 3)."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        growth = np.exp(np.outer(times, self.rates))
        rate_times = np.outer(times, self.rates)
        with np.errstate(divide="ignore", invalid="ignore"):
            integral = np.where(np.abs(rate_times) > 1e-12, np.expm1(rate_times) / self.rates, times[:, None])
        exponential = np.einsum("ij,tj,jk->tik", self.vectors, growth, self.inverse)
        accumulated = np.einsum("ij,tj,jk->tik", self.vectors, integral, self.inverse)
        return exponential, accumulated

    def advance(self, state, times, current, force_v=0.0):
        """States after each of times with a constant pump current and force voltage."""
        exponential, accumulated = self.transitions(times)
        drive = self.b @ np.array([current, force_v])
        return np.einsum("tij,j->ti", exponential, state) + np.einsum("tij,j->ti", accumulated, drive)

    def transimpedance(self, s):
        """Z(s) = v_ctrl / pump current, force off."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        identity = np.eye(3)
        return np.array([np.linalg.solve(point * identity - self.a, self.b[:, 0])[2] for point in s])
