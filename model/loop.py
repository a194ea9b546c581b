import dataclasses
import heapq

import numpy as np
from scipy import optimize

from .filter import CP, CTRL, LoopFilter
from .oscillator import BandTable, Pump

DIVIDE = 32
# the pump's force divider, two switched 6 kohm legs from vdd and ground meeting on vcp, and the filter's r1 bypass,
# both at tt; a design run of the pump and filter from 0 V read time constants of 0.16 to 0.29 us over the corners
FORCE_OHM = 3.1e3
BYPASS_OHM = 0.2e3
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(6)


@dataclasses.dataclass(frozen=True)
class WideWindow:
    """Phase errors t_fb - t_ref beyond which the PFD's sampler reads pd_wide: fb later than late_s or earlier than early_s."""
    late_s: float
    early_s: float

    def __post_init__(self):
        for name in ("late_s", "early_s"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"pd_wide threshold {name} must be positive, not {value!r}")

    def wide(self, error_s):
        return bool(error_s > self.late_s or error_s < -self.early_s)


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    """The loop's blocks.

    doublet is None for an oscillator that follows its control at once, and window is None for a loop run without
    the controller, whose pd_wide events then read None.
    """
    filter: object
    pump: Pump
    bands: BandTable
    reset_delay_s: float
    vdd: float
    doublet: object
    window: WideWindow
    divider_delay_s: float = 0.0
    divide: int = DIVIDE
    force_ohm: float = FORCE_OHM
    bypass_ohm: float = BYPASS_OHM

    def __post_init__(self):
        if not (np.isfinite(self.reset_delay_s) and self.reset_delay_s > 0):
            raise ValueError(f"PFD reset delay must be positive, not {self.reset_delay_s!r}")
        if not (np.isfinite(self.vdd) and self.vdd > 0):
            raise ValueError(f"vdd must be positive, not {self.vdd!r}")
        if not (np.isfinite(self.divider_delay_s) and self.divider_delay_s >= 0):
            raise ValueError(f"divider delay must not be negative, not {self.divider_delay_s!r}")
        if self.window is not None and not isinstance(self.window, WideWindow):
            raise ValueError(f"the pd_wide window must be a WideWindow or None, not {self.window!r}")


@dataclasses.dataclass
class Events:
    reference: list = dataclasses.field(default_factory=list)
    feedback: list = dataclasses.field(default_factory=list)
    fb_half: list = dataclasses.field(default_factory=list)
    phase_errors: list = dataclasses.field(default_factory=list)
    pd_wide: list = dataclasses.field(default_factory=list)


class EdgeLoop:
    """The loop advanced from edge to edge.

    Events are the reference edges, the divider's fb edges (rising after 32 oscillator cycles,
    falling after 16, each a divider delay late), and the PFD's reset. Between events the pump
    current is constant at Icp_up(vcp) up - Icp_dn(vcp) dn, the filter and the oscillator's slow
    state move exactly, and the oscillator's cycles are the integral of f(band, v_steer(t)).
    A controller drives band, force, cp_en and the reference frequency, calls advance(until)
    and reads the returned fb, fb_half, phase-error and pd_wide events.
    """

    def __init__(self, parameters, band, vctrl=None, reference_hz=125e6, first_reference_s=0.0):
        self.parameters = parameters
        self.filters = {False: LoopFilter(parameters.filter, parameters.doublet),
                        True: LoopFilter(parameters.filter, parameters.doublet, parameters.force_ohm, parameters.bypass_ohm)}
        self.band = band
        self.force = False
        self.cp_en = True
        vctrl = parameters.vdd / 2 if vctrl is None else vctrl
        self.state = np.full(self.filters[False].size, float(vctrl))
        self.time = 0.0
        self.cycles = 0.0
        self.fb_high = False
        self.fb_half = False
        self.up = False
        self.down = False
        self.reset_at = None
        self.up_since = None
        self.down_since = None
        self.set_reference(reference_hz, first_reference_s)
        self.pending = []

    # controls

    def set_band(self, code):
        self.parameters.bands.frequency(code, 0.0)
        self.band = code

    def set_force(self, on):
        self.force = bool(on)

    def set_cp_enable(self, on):
        self.cp_en = bool(on)

    def set_reference(self, hz, next_edge_s=None):
        if not (np.isfinite(hz) and hz > 0):
            raise ValueError(f"reference frequency must be positive, not {hz!r}")
        self.reference_period = 1 / hz
        if next_edge_s is not None:
            self.next_reference = next_edge_s

    def shift_reference(self, seconds):
        """Move the reference edges to come seconds earlier (a phase step with the reference ahead)."""
        self.next_reference -= seconds

    # the reference stopped: no edge comes, so the PFD holds whichever of up and dn is set
    @property
    def reference_running(self):
        return np.isfinite(self.next_reference)

    def stop_reference(self):
        """No reference edge after now, until start_reference."""
        self.next_reference = np.inf

    def start_reference(self, next_edge_s=None):
        """The stopped reference returns, its next edge at next_edge_s (one period from now if not given)."""
        if self.reference_running:
            raise ValueError("the reference is already running")
        edge = self.time + self.reference_period if next_edge_s is None else float(next_edge_s)
        if not (np.isfinite(edge) and edge >= self.time):
            raise ValueError(f"the reference's next edge must come at or after now, not {next_edge_s!r}")
        self.next_reference = edge

    def align_phase(self, cycles):
        """Set the oscillator's count, in cycles since the last fb rising edge."""
        self.cycles = float(cycles) % self.parameters.divide
        self.fb_high = self.cycles < self.parameters.divide / 2

    @property
    def vcp(self):
        return self.state[CP]

    @property
    def vctrl(self):
        return self.state[CTRL]

    @property
    def steering(self):
        return self.filters[False].steer(self.state)

    def frequency(self, state=None):
        steering = self.filters[False].steer(self.state if state is None else state)
        return self.parameters.bands.frequency(self.band, steering)

    # between events

    def pump_current(self):
        if not self.cp_en:
            return 0.0
        pump = self.parameters.pump
        return pump.up_a(self.vcp) * self.up - pump.down_a(self.vcp) * self.down

    def _drive(self):
        return self.filters[self.force], self.pump_current(), self.parameters.vdd / 2

    def _cycles_over(self, duration, drive):
        """Oscillator cycles in the next duration seconds, Gauss-Legendre on the exact filter states."""
        if duration <= 0:
            return 0.0
        loop_filter, current, force_v = drive
        times = duration / 2 * (GAUSS_NODES + 1)
        states = loop_filter.advance(self.state, times, current, force_v)
        return duration / 2 * float(np.dot(GAUSS_WEIGHTS, self.frequency(states)))

    def _move(self, duration, drive, cycles):
        loop_filter, current, force_v = drive
        if duration > 0:
            self.state = loop_filter.advance(self.state, [duration], current, force_v)[0]
        self.time += duration
        self.cycles += cycles

    # events

    def _next_count(self):
        half = self.parameters.divide / 2
        return half if self.cycles < half else float(self.parameters.divide)

    def _on_count(self, events):
        if self.cycles >= self.parameters.divide - 1e-9:
            self.cycles = 0.0
            heapq.heappush(self.pending, (self.time + self.parameters.divider_delay_s, "fb_rise"))
        else:
            self.cycles = self.parameters.divide / 2
            heapq.heappush(self.pending, (self.time + self.parameters.divider_delay_s, "fb_fall"))

    def _on_event(self, kind, events):
        now = self.time
        if kind == "reference":
            events.reference.append(now)
            self.next_reference = now + self.reference_period
            if not self.up:
                self.up, self.up_since = True, now
        elif kind == "fb_rise":
            events.feedback.append(now)
            self.fb_high = True
            if not self.down:
                self.down, self.down_since = True, now
        elif kind == "fb_fall":
            self.fb_high = False
            self.fb_half = not self.fb_half
            events.fb_half.append((now, self.fb_half))
        elif kind == "reset":
            error = self.down_since - self.up_since
            events.phase_errors.append((now, error))
            window = self.parameters.window
            events.pd_wide.append((now, None if window is None else window.wide(error)))
            self.up = self.down = False
            self.reset_at = None
        if self.up and self.down and self.reset_at is None:
            self.reset_at = now + self.parameters.reset_delay_s

    def advance(self, until):
        """Run the loop to time until; returns the Events that fell in that time."""
        events = Events()
        while True:
            candidates = [(self.next_reference, "reference")]
            if self.reset_at is not None:
                candidates.append((self.reset_at, "reset"))
            if self.pending:
                candidates.append(self.pending[0])
            event_time, kind = min(candidates)
            if event_time > until:
                event_time, kind = until, None
            drive = self._drive()
            duration = event_time - self.time
            needed = self._next_count() - self.cycles
            total = self._cycles_over(duration, drive)
            if total >= needed:
                if needed <= 0:
                    step = 0.0
                else:
                    step = optimize.brentq(lambda t: self._cycles_over(t, drive) - needed, 0.0, duration, xtol=1e-16, rtol=1e-12)
                self._move(step, drive, needed)
                self._on_count(events)
                continue
            self._move(duration, drive, total)
            if kind is None:
                return events
            if kind.startswith("fb"):
                heapq.heappop(self.pending)
            self._on_event(kind, events)


def locked_loop(parameters, band, reference_hz=125e6, lead_s=1e-9):
    """A loop at the vctrl that puts band on N times the reference, fb aligned with the reference edge at lead_s."""
    target = parameters.divide * reference_hz
    vctrl = parameters.bands.control_for(band, target)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz inside its window")
    loop = EdgeLoop(parameters, band, vctrl, reference_hz, first_reference_s=lead_s)
    loop.align_phase(parameters.divide - (lead_s - parameters.divider_delay_s) * target)
    return loop


def phase_step_response(parameters, band, step_s, cycles=40, reference_hz=125e6, settle_cycles=200):
    """t_fb - t_ref at each reference edge after the reference moves step_s ahead, less the settled error."""
    loop = locked_loop(parameters, band, reference_hz)
    period = 1 / reference_hz
    settled = loop.advance(settle_cycles * period)
    if not settled.phase_errors:
        raise ValueError("the loop made no phase comparisons while settling")
    offset = settled.phase_errors[-1][1]
    loop.shift_reference(step_s)
    errors = []
    while len(errors) < cycles:
        after = loop.advance(loop.time + period)
        errors += [error - offset for _, error in after.phase_errors]
    return np.array(errors[:cycles])
