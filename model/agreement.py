import dataclasses

import numpy as np

from .filter import CP
from .loop import EdgeLoop
from .oscillator import BandTable

SETTLE_CYCLES = 400
SETTLED_CYCLES = 10
MODEL_LEAD_S = 1e-9


@dataclasses.dataclass(frozen=True)
class Start:
    """The transistor run at its first counted reference edge: band, filter preset, and where fb sits."""
    band: int
    vctrl: float
    reference_hz: float
    first_error_s: float

    def __post_init__(self):
        for name in ("vctrl", "reference_hz", "first_error_s"):
            value = getattr(self, name)
            if not np.isfinite(value):
                raise ValueError(f"start {name} is not finite: {value!r}")
        if self.reference_hz <= 0:
            raise ValueError(f"reference frequency must be positive, not {self.reference_hz!r}")
        if abs(self.first_error_s) * self.reference_hz >= 0.5:
            raise ValueError(f"first phase error {self.first_error_s * 1e12:.1f} ps is half a reference period or more")


class ChargedLoop(EdgeLoop):
    """EdgeLoop with a fixed charge into vcp at every PFD reset.

    The charge stands for what the pump and PFD deliver at zero phase error beyond the DC currents
    times the pulse widths (charge injection, edge skew), as a short run of the two blocks measures it.
    """

    def __init__(self, parameters, band, vctrl, reference_hz, first_reference_s, reset_charge_c=0.0):
        if not np.isfinite(reset_charge_c):
            raise ValueError(f"reset charge is not finite: {reset_charge_c!r}")
        super().__init__(parameters, band, vctrl, reference_hz, first_reference_s)
        self.reset_charge_c = reset_charge_c

    def _on_event(self, kind, events):
        super()._on_event(kind, events)
        if kind == "reset" and self.cp_en:
            self.state[CP] += self.reset_charge_c / self.parameters.filter.c2


def extra_charge(measured_c, up_a, down_a, up_width_s, down_width_s):
    """Charge per cycle at zero phase error beyond Icp_up times the up width less Icp_dn times the dn width."""
    values = (measured_c, up_a, down_a, up_width_s, down_width_s)
    if not all(np.isfinite(value) for value in values):
        raise ValueError(f"pump charge inputs are not finite: {values!r}")
    if min(up_a, down_a, up_width_s, down_width_s) <= 0:
        raise ValueError(f"pump currents and pulse widths must be positive: {values[1:]!r}")
    return measured_c - (up_a * up_width_s - down_a * down_width_s)


def pump_charge(log):
    """(charge, up width, dn width) from the 'pump_charge' and 'widths' lines of a pump and PFD run's log."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] in (["pump_charge"], ["widths"]):
            if fields[0] in found or len(fields) != (2 if fields[0] == "pump_charge" else 3):
                raise ValueError(f"garbled or repeated line: {line.strip()!r}")
            try:
                found[fields[0]] = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"garbled line: {line.strip()!r}") from None
    missing = [name for name in ("pump_charge", "widths") if name not in found]
    if missing:
        raise ValueError(f"no '{missing[0]}' line in the pump and PFD run's log")
    charge, (up, down) = found["pump_charge"][0], found["widths"]
    if not all(np.isfinite(value) for value in (charge, up, down)):
        raise ValueError(f"pump charge or widths not finite: {charge!r}, {up!r}, {down!r}")
    return charge, up, down


def band_through(band, points, vctrl, measured_hz):
    """A one-band table with the shape of points (vctrl, f), moved so that it reads measured_hz at vctrl.

    The loop's own pre-roll gives the frequency at the lock point, a short tuning run its slope and bend.
    """
    if not np.isfinite(measured_hz) or measured_hz <= 0:
        raise ValueError(f"measured frequency must be positive, not {measured_hz!r}")
    shape = BandTable({band: points})
    low, high = shape.window[band]
    if not low <= vctrl <= high:
        raise ValueError(f"lock point {vctrl:.4f} V lies outside the tuning points ({low:.4f} to {high:.4f} V)")
    if shape.gain(band, vctrl) <= 0:
        raise ValueError(f"K_VCO at {vctrl:.4f} V is {shape.gain(band, vctrl) / 1e6:.1f} MHz/V, not positive")
    shift = measured_hz - shape.frequency(band, vctrl)
    return BandTable({band: [(v, f + shift) for v, f in points]})


def step_run(parameters, start, cycles, settle_cycles=SETTLE_CYCLES, reset_charge_c=0.0):
    """t_fb - t_ref at each reference edge of a model started as the transistor run starts.

    The first cycles mirror the transistor run; the model then runs on to settle_cycles, and the
    mean of its last few errors is its own static offset. Returns (errors over cycles, offset).
    """
    if cycles < 1 or settle_cycles < cycles + SETTLED_CYCLES:
        raise ValueError(f"need at least 1 cycle and {SETTLED_CYCLES} settled ones after them, not {cycles} and {settle_cycles}")
    period = 1 / start.reference_hz
    loop = ChargedLoop(parameters, start.band, start.vctrl, start.reference_hz, MODEL_LEAD_S, reset_charge_c)
    # fb rises first_error_s after the first reference edge at the preset frequency; the pump is idle until then
    first_feedback = MODEL_LEAD_S + start.first_error_s
    oscillator_hz = loop.frequency()
    loop.align_phase(parameters.divide - first_feedback * oscillator_hz)
    errors = []
    while len(errors) < settle_cycles:
        events = loop.advance(loop.time + period)
        errors += [error for _, error in events.phase_errors]
    errors = np.array(errors[:settle_cycles])
    if not np.all(np.isfinite(errors)):
        raise ValueError("the model's phase errors are not finite")
    return errors[:cycles], float(np.mean(errors[-SETTLED_CYCLES:]))


def checked_sequence(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"no {what}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} hold values that are not finite")
    return values


def error_pct(transistor, model, step_s):
    """Largest difference of two phase-error sequences as a share of the step, in percent."""
    transistor = checked_sequence(transistor, "transistor phase errors")
    model = checked_sequence(model, "model phase errors")
    if transistor.size != model.size:
        raise ValueError(f"{transistor.size} transistor cycles against {model.size} model cycles")
    if not (np.isfinite(step_s) and step_s > 0):
        raise ValueError(f"step must be positive, not {step_s!r}")
    return float(np.max(np.abs(transistor - model)) / step_s * 100)


def static_offset(transistor, model, model_offset, tail):
    """Signed static phase offset of the transistor run: its last cycles less the model's step tail.

    The model's step tail is its error less its own static offset, so what is left is the
    transistor loop's offset with the step's tail removed.
    """
    transistor = checked_sequence(transistor, "transistor phase errors")
    model = checked_sequence(model, "model phase errors")
    if transistor.size != model.size:
        raise ValueError(f"{transistor.size} transistor cycles against {model.size} model cycles")
    if not 0 < tail <= transistor.size:
        raise ValueError(f"tail of {tail} cycles in a run of {transistor.size}")
    if not np.isfinite(model_offset):
        raise ValueError(f"model offset is not finite: {model_offset!r}")
    return float(np.mean(transistor[-tail:] - (model[-tail:] - model_offset)))
