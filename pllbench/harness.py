"""pll_ctrl in cocotb with its loop closed around the edge-by-edge model."""
import dataclasses

import cocotb
from cocotb.triggers import Edge, Timer
from cocotb.utils import get_sim_time

from model.cosim import ControllerPins

TARGET_COUNT = 512
REGISTERS = {"CTRL": 0, "BAND": 1, "STATUS": 2, "COUNT": 3}


def known(signal):
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{signal._name} is {value}")
    return int(value)


@dataclasses.dataclass
class Sample:
    time: float
    band: int
    force: int
    cp_en: int
    bias_en: int
    lock: int
    lock_stable: int
    lol: int
    cal_fail: int
    state: int
    # the watchdog's flag in the fb_half domain
    ref_stopped: int = 0


class Harness:
    """Drives clk_ctrl, fb_half and pd_wide from an EdgeLoop and feeds band, force, cp_en and bias_en back.

    Times are the loop's, in seconds; the simulator's origin is where the harness was made. Register
    operations run one a clk_ctrl cycle: the inputs are set just after a rising edge, a read is taken
    at the falling edge, and a write lands on the next rising edge. While the loop's reference is
    stopped clk_ctrl stands still, the loop moves a reference period at a time, and the outputs are
    sampled just after each fb_half rising edge instead. fb_half holds its level while bias_en is low
    and for return_s after bias_en rises, as the oscillator takes that long to start again.
    """

    def __init__(self, dut, loop, pump_dead=False, reset_cycles=4, return_s=0.0):
        self.dut = dut
        self.loop = loop
        self.pump_dead = pump_dead
        self.pins = ControllerPins()
        self.origin_ps = get_sim_time(unit="ps")
        self.reset_cycles = reset_cycles
        self.rises = 0
        self.reset_release_s = None
        self.samples = []
        self.phase_errors = []
        self.fb_half_edges = 0
        self.counts = []
        self.operations = []
        self.active = None
        self.reads = {}
        self.bias_on = True
        self.return_s = return_s
        self.oscillator_back_s = 0.0
        self.pins_coincident = 0
        self.quiet_max = None
        self.changes = []
        self._watchers = []
        self._rise_ps = self._fb_half_ps = None
        dut.rst_n.value = 0
        dut.clk_ctrl.value = 0
        dut.fb_half.value = 0
        dut.pd_wide.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.reg_re.value = 0

    def snap_fb_half(self, snap_s):
        """From now on each fb_half edge moves to the reference edge nearest its own time plus snap_s."""
        self.pins.snap_s = snap_s

    def shift_fb_half(self, delay_s):
        """From now on fb_half reaches pll_ctrl delay_s after the loop's edge; a change that moves the edges
        later, or earlier by less than a reference period, keeps them in order."""
        self.pins.delay_s = delay_s

    def watch_watchdog(self):
        """From now on quiet_max holds the most fb_half cycles the watchdog has counted without a move."""
        self.quiet_max = 0

    def watch_outputs(self, names=("lock", "lock_stable", "lol")):
        """From now on every change of these outputs, however short, goes into changes as (time, name, value)."""
        async def watch(name):
            signal = getattr(self.dut, name)
            while True:
                await Edge(signal)
                self.changes.append((self.now_s(), name, known(signal)))
        self._watchers += [cocotb.start_soon(watch(name)) for name in names]

    def close(self):
        for watcher in self._watchers:
            watcher.cancel()
        self._watchers = []

    # register operations

    def write(self, register, data):
        self.operations.append(("write", REGISTERS[register], data, None))

    def read(self, register, key):
        self.operations.append(("read", REGISTERS[register], 0, key))

    def idle(self):
        return not self.operations and self.active is None

    def _next_operation(self):
        dut = self.dut
        dut.reg_we.value = 0
        dut.reg_re.value = 0
        self.active = self.operations.pop(0) if self.operations else None
        if self.active is None:
            return
        kind, address, data, _ = self.active
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = int(kind == "write")
        dut.reg_re.value = int(kind == "read")

    def _take_read(self):
        if self.active is not None and self.active[0] == "read":
            self.reads.setdefault(self.active[3], []).append(known(self.dut.reg_rdata))

    # time

    def now_s(self):
        return (get_sim_time(unit="ps") - self.origin_ps) * 1e-12

    async def _at(self, time_s):
        target = self.origin_ps + round(time_s * 1e12)
        now = get_sim_time(unit="ps")
        if target > now:
            await Timer(target - now, unit="ps")

    # outputs

    def _sample(self, time=None, clocked=True):
        dut = self.dut
        sample = Sample(self.loop.time if time is None else time, known(dut.band), known(dut.force_en), known(dut.cp_en),
                        known(dut.bias_en), known(dut.lock), known(dut.lock_stable), known(dut.lol), known(dut.cal_fail),
                        known(dut.state), known(dut.watchdog.stopped))
        self.samples.append(sample)
        if clocked and known(dut.count_done):
            self.counts.append((sample.time, known(dut.count)))
        self.loop.set_band(sample.band)
        self.loop.set_force(sample.force)
        self.loop.set_cp_enable(sample.cp_en and not self.pump_dead)
        if sample.bias_en and not self.bias_on:
            self.oscillator_back_s = sample.time + self.return_s
        self.bias_on = bool(sample.bias_en)
        return sample

    async def run(self, until_s, stop=None):
        """Runs the loop to until_s, or until stop(harness, sample) is true after a rising edge of clk_ctrl (after
        an fb_half rising edge while the reference is stopped)."""
        dut = self.dut
        while self.loop.time < until_s:
            running = self.loop.reference_running
            edge = self.loop.next_reference if running else min(until_s, self.loop.time + self.loop.reference_period)
            events = self.loop.advance(edge)
            self.phase_errors += events.phase_errors
            self.pins.push(events, self.loop.reference_period)
            rose = fell = False
            found = None
            for time, pin, value in self.pins.pop_until(edge):
                await self._at(time)
                moment = round(time * 1e12)
                if pin == "fb_half":
                    if not self.bias_on or time < self.oscillator_back_s:
                        continue
                    self.fb_half_edges += 1
                    self.pins_coincident += moment == self._rise_ps
                    self._fb_half_ps = moment
                    if self.quiet_max is not None and value == 1:
                        self.quiet_max = max(self.quiet_max, known(dut.watchdog.quiet))
                elif pin == "clk_ctrl":
                    rose, fell = rose or value == 1, fell or value == 0
                    if value == 1:
                        self.pins_coincident += moment == self._fb_half_ps
                        self._rise_ps = moment
                getattr(dut, pin).value = value
                if pin == "fb_half" and value == 1 and not running:
                    await Timer(1, unit="ps")
                    sample = self._sample(time, clocked=False)
                    if found is None and stop is not None and stop(self, sample):
                        found = sample
            if found is not None:
                return found
            if fell:
                await Timer(1, unit="ps")
                self._take_read()
            if rose:
                self.rises += 1
                await Timer(1, unit="ps")
                if self.rises == self.reset_cycles:
                    dut.rst_n.value = 1
                    self.reset_release_s = self.now_s()
                sample = self._sample()
                if self.reset_release_s is not None:
                    self._next_operation()
                if stop is not None and stop(self, sample):
                    return sample
        return self.samples[-1] if self.samples else None

    async def settle_operations(self, limit_s):
        await self.run(limit_s, stop=lambda harness, _: harness.idle())
        if not self.idle():
            raise AssertionError("register operations did not finish")

    # findings

    def first(self, field, value=1, after_s=0.0):
        for sample in self.samples:
            if sample.time >= after_s and getattr(sample, field) == value:
                return sample.time
        return None

    def ever(self, field, value=1, after_s=0.0):
        return self.first(field, value, after_s) is not None
