import heapq
import tomllib
from pathlib import Path

from .filter import FilterValues
from .loop import LoopParameters, WideWindow
from .oscillator import BandTable, Pump

PLANT_LABEL = "# hand-written plant, not a fit of any corner"
BAND_CODES = range(16)
# A hand-written plant has no measured pd_wide thresholds, so it reads wide beyond its reset delay plus this
# margin in either direction, as every plant has since the logic cases were written.
PLANT_WIDE_MARGIN_S = 250e-12


def read_plant(path):
    """LoopParameters from a hand-written plant file, and the file's reference frequency in Hz."""
    path = Path(path)
    text = path.read_text()
    if not text.startswith(PLANT_LABEL):
        raise ValueError(f"{path.name}: the first line must read {PLANT_LABEL!r}")
    try:
        plant = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path.name}: {error}") from None
    try:
        vdd = float(plant["vdd"])
        window = float(plant["window_v"])
        values = plant["filter"]
        loop_filter = FilterValues(r1=values["r1_kohm"] * 1e3, c1=values["c1_pf"] * 1e-12, c2=values["c2_pf"] * 1e-12,
                                   r3=values["r3_kohm"] * 1e3, c3=values["c3_pf"] * 1e-12, r4=None, c4=None)
        pump = Pump([(v, i * 1e-6) for v, i in plant["pump"]["up_ua"]], [(v, i * 1e-6) for v, i in plant["pump"]["down_ua"]])
        bands = plant["bands"]
        ladder = bands["ghz"]
        gain = float(bands["gain_mhz_per_v"]) * 1e6
        reference_hz = float(plant["reference_mhz"]) * 1e6
        reset_delay_s = float(plant["reset_delay_ps"]) * 1e-12
    except KeyError as error:
        raise ValueError(f"{path.name}: no {error.args[0]}") from None
    if len(ladder) != len(BAND_CODES):
        raise ValueError(f"{path.name}: {len(ladder)} band frequencies, not {len(BAND_CODES)}")
    if any(high <= low for high, low in zip(ladder, ladder[1:])):
        raise ValueError(f"{path.name}: band frequencies must fall from code 0 to code 15")
    middle = vdd / 2
    controls = (middle - window, middle, middle + window)
    points = {code: [(v, ladder[code] * 1e9 + gain * (v - middle)) for v in controls] for code in BAND_CODES}
    wide = WideWindow(reset_delay_s + PLANT_WIDE_MARGIN_S, reset_delay_s + PLANT_WIDE_MARGIN_S)
    parameters = LoopParameters(filter=loop_filter, pump=pump, bands=BandTable(points), reset_delay_s=reset_delay_s, vdd=vdd,
                                doublet=None, window=wide)
    return parameters, reference_hz


class ControllerPins:
    """pll_ctrl's input changes from the loop's events.

    clk_ctrl is the reference divided by 2 and toggles at every reference edge. fb_half and pd_wide
    follow the loop's events, fb_half moved by delay_s; with snap_s it is moved instead to the
    reference edge nearest to its own time plus snap_s, which puts its edges on the sampling edges.
    """

    def __init__(self, clk_high=False, delay_s=0.0, snap_s=None):
        self.clk_high = clk_high
        self.delay_s = delay_s
        self.snap_s = snap_s
        self.pending = []
        self.order = 0

    def _push(self, time, pin, value):
        heapq.heappush(self.pending, (time, self.order, pin, value))
        self.order += 1

    def push(self, events, reference_period_s):
        references = list(events.reference)
        for time in references:
            self.clk_high = not self.clk_high
            self._push(time, "clk_ctrl", int(self.clk_high))
        for time, level in events.fb_half:
            if self.snap_s is None:
                moved = time + self.delay_s
            else:
                if not references:
                    raise ValueError("snapping fb_half needs the reference edges of the same span")
                anchor = references[0]
                moved = anchor + round((time + self.snap_s - anchor) / reference_period_s) * reference_period_s
            self._push(moved, "fb_half", int(level))
        for time, wide in events.pd_wide:
            if wide is None:
                raise ValueError("the loop has no measured pd_wide thresholds, so the controller cannot read pd_wide")
            self._push(time, "pd_wide", int(wide))

    def pop_until(self, time):
        """Changes due at or before time, in time order (equal times in the order they were made)."""
        due = []
        while self.pending and self.pending[0][0] <= time:
            moment, _, pin, value = heapq.heappop(self.pending)
            due.append((moment, pin, value))
        return due


def settling_time(phase_errors, limit_s, start_s=0.0, centre_s=0.0):
    """Time after which every phase error stays within limit_s of centre_s; phase_errors are (time, error) in time order."""
    if not phase_errors:
        raise ValueError("no phase comparisons")
    settled = start_s
    for time, error in phase_errors:
        if time < start_s:
            continue
        if abs(error - centre_s) > limit_s:
            settled = time
    if settled >= phase_errors[-1][0]:
        raise ValueError("the phase error never settles")
    return settled
