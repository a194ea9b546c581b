#!/usr/bin/env python3
"""Loop model bench: fits the edge-by-edge model from short block runs at one corner, and runs pll_ctrl on it for lock time."""
import concurrent.futures
import dataclasses
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model.fit import FILTER_NAMES, fit_doublet, least_fast, weighted_response  # noqa: E402
from pllbench.failure import fail  # noqa: E402
from pllbench.loop_blocks import (FILTER_GUESS, divider_deck, filter_deck, frequency_points, pump_and_pfd_deck,  # noqa: E402
                                  read_divider_delay, read_filter, read_pump, read_reset_delay, read_varactors, read_wide,
                                  wide_deck)
from pllbench.loop_noise import (STAGES, noise_deck, read_pump_noise, read_switching_noise, read_temperature,  # noqa: E402
                                  thermal_density)
from pllbench.ngspice import run_deck, with_fast_solver  # noqa: E402
from pllbench.oscillator import (SLICES, WINDOW_MARGIN_V, frequency_deck, read_points, read_shares, read_swing,  # noqa: E402
                                 settled_bias, share_deck)
from pllbench.phase_noise import oscillator_noise  # noqa: E402
from pllbench.settings import number, setting  # noqa: E402
from pllmeas import jitter  # noqa: E402

TARGETS_HZ = (3.9e9, 4.0e9, 4.1e9)
REFERENCE_ENDS_HZ = (121.875e6, 128.125e6)
# reference positions across the band step that holds 4.0 GHz, besides the range's two ends
STEP_POSITIONS = 4
CONTROLLER = ["rtl/pll_ctrl_sync.sv", "rtl/pll_ctrl_counter.sv", "rtl/pll_ctrl_lock.sv", "rtl/pll_ctrl_watchdog.sv",
              "rtl/pll_ctrl.sv"]
STEP_S = 10e-12
# vctrl points across the pump window in each band, for bandwidth and peaking
WINDOW_POINTS = 13
# pll_ctrl's lock after 64 clean clk_ctrl cycles and lock_stable after 1024 more, at two reference periods a cycle
CLEAN_REFERENCE_PERIODS = 2 * (64 + 1024)
NOISE_RESISTORS = ("r1", "r3", "r4")
NOISE_SOURCES = ("oscillator", "pump", "filter", "dividers")


def noise_at(parameters, band, vctrl, target_hz, delay_s, oscillator, pump_noise, switching, temperature_c):
    """L(f) of the 4 GHz oscillator's phase in the loop at one lock point, by source, on jitter.offsets().

    The pump's on-state noise is weighted by its duty at lock, the PFD's reset pulse over the reference period.
    """
    grid = jitter.offsets()
    gain = model.open_loop(parameters, band, vctrl, delay_s)
    loop = jitter.loop_gain(gain, grid)
    reference_hz = target_hz / parameters.divide
    duty = parameters.reset_delay_s * reference_hz
    icp = parameters.pump.average_a(vctrl)
    sources = {}

    sources["oscillator"] = jitter.from_dbc(oscillator.dbc_per_hz(grid)) * np.abs(jitter.oscillator_to_output(loop)) ** 2

    pump = jitter.phase_density(pump_noise.at(grid) * duty, jitter.pump_to_output(loop, icp, parameters.divide))
    sources["pump"] = jitter.ssb_from_phase(pump)

    network = model.LoopFilter(parameters.filter)
    s = 2j * np.pi * grid
    tuning = parameters.bands.gain(band, vctrl) * parameters.doublet.response(s)
    filter_phase = np.zeros(grid.size)
    for name in NOISE_RESISTORS:
        transfer = jitter.resistor_to_output(loop, network.resistor_to_well(s, name), tuning, grid)
        density = np.full(grid.size, thermal_density(getattr(parameters.filter, name), temperature_c))
        filter_phase += jitter.phase_density(density, transfer)
    sources["filter"] = jitter.ssb_from_phase(filter_phase)

    # the phase's own edges at half the oscillator, fb's edges at the reference
    time_density = sum(jitter.switching_point(grid, point.frequency_hz, point.density, point.slew_v_per_s,
                                              point.stage.path, loop, target_hz / 2, reference_hz) for point in switching)
    sources["dividers"] = jitter.ssb_from_phase(jitter.phase_from_time(time_density, target_hz))
    return grid, sources


def one_phase_jitter_s(grid, ssb, target_hz):
    """rms jitter of one 2 GHz phase: the oscillator's L falls by 6 dB at half the carrier."""
    return jitter.rms_jitter_s(grid, jitter.divided(ssb, 2), target_hz / 2)


def used_bands(middle_hz, reference_ends_hz):
    """Bands the reference range uses: every band whose vdd/2 frequency lies within the largest band step beyond the
    range's ends (times the divide ratio), so the search's end code and its neighbours are all measured at three points."""
    if sorted(middle_hz) != list(range(16)):
        raise ValueError(f"the vdd/2 table needs bands 0 to 15, not {sorted(middle_hz)}")
    values = [middle_hz[band] for band in range(16)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"vdd/2 frequencies not finite and positive: {values!r}")
    steps = [values[band] - values[band + 1] for band in range(15)]
    if min(steps) <= 0:
        raise ValueError("the vdd/2 frequency does not fall with every band code")
    low, high = (model.loop.DIVIDE * end for end in sorted(reference_ends_hz))
    reach = max(steps)
    used = [band for band in range(16) if low - reach <= values[band] <= high + reach]
    if not used:
        raise ValueError(f"no band within {reach / 1e6:.1f} MHz of {low / 1e9:.4f} to {high / 1e9:.4f} GHz at vdd/2")
    return used


def extremes(values):
    """Least and greatest of values, each as (value, index)."""
    if not values:
        raise ValueError("no values")
    order = sorted(range(len(values)), key=lambda index: values[index])
    return (values[order[0]], order[0]), (values[order[-1]], order[-1])


def lock_references(bands, vdd, centre_hz=4.0e9, positions=STEP_POSITIONS):
    """The reference range's two ends and positions evenly inside the band step that holds centre_hz at vdd/2."""
    middle = vdd / 2
    for code in range(15):
        high, low = bands.frequency(code, middle), bands.frequency(code + 1, middle)
        if high >= centre_hz > low:
            break
    else:
        raise ValueError(f"no band step at vdd/2 holds {centre_hz / 1e9:.3f} GHz")
    inside = [low + (high - low) * (index + 0.5) / positions for index in range(positions)]
    return list(REFERENCE_ENDS_HZ) + [float(frequency) / model.loop.DIVIDE for frequency in inside]


def worst_lock(results):
    """(lock time in us, reference in Hz) of the slowest run; a run that did not lock is an error."""
    if not results:
        raise ValueError("no lock runs")
    for result in results:
        if "error" in result:
            raise ValueError(f"{result['reference_hz'] / 1e6:.4f} MHz: {result['error']} (band {result['band']})")
        if result["cal_fail"] or result["lol"]:
            raise ValueError(f"{result['reference_hz'] / 1e6:.4f} MHz: cal_fail {result['cal_fail']}, lol {result['lol']}")
    worst = max(results, key=lambda result: result["lock_time_us"])
    return worst["lock_time_us"], worst["reference_hz"]


def nearest(points, vctrl):
    """Index of the point (band, vctrl) nearest to vctrl, the lower index on a tie."""
    if not points:
        raise ValueError("no points")
    return min(range(len(points)), key=lambda index: (abs(points[index][1] - vctrl), index))


def dead_pump_offset_hz(window, reference_hz, divide=model.loop.DIVIDE):
    """The largest oscillator offset that a dead pump can hold through lock_stable.

    With the oscillator off by df, fb slips df / (N f_ref^2) a reference period, and lock_stable needs the phase error
    to cross the whole pd_wide window (late plus early) over no fewer than CLEAN_REFERENCE_PERIODS. The bench takes
    the reference range's top, where a given offset slips slowest.
    """
    if not (np.isfinite(reference_hz) and reference_hz > 0):
        raise ValueError(f"reference frequency must be positive, not {reference_hz!r}")
    return (window.late_s + window.early_s) * divide * reference_hz**2 / CLEAN_REFERENCE_PERIODS


def window_loops(parameters, used, fits, doublets, lock_points):
    """Bandwidth and peaking of the sampled linear loop at WINDOW_POINTS vctrl across the pump window in each used band.

    Each point takes Icp from the pump curves, K_VCO from its band, the filter fitted nearest in vctrl (fits holds
    ((band, vctrl), values) pairs), the doublet of the nearest lock point, and a loop delay of half its reference
    period plus the dividers' delay. Returns a list of (band, vctrl, bandwidth, peaking).
    """
    results = []
    vdd = parameters.vdd
    for band in used:
        for vctrl in np.linspace(WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V, WINDOW_POINTS):
            point = dataclasses.replace(parameters, filter=fits[nearest([where for where, _ in fits], vctrl)][1],
                                        doublet=doublets[nearest(lock_points, vctrl)])
            reference_hz = parameters.bands.frequency(band, vctrl) / parameters.divide
            gain = model.open_loop(point, band, vctrl, model.loop_delay(reference_hz, parameters.divider_delay_s))
            results.append((band, float(vctrl), model.bandwidth_hz(gain), model.peaking_db(gain)))
    return results


def lock_setup(bands_points, pump, reset_delay, vdd, loop_filter, doublet, window, divider_delay, references):
    controls = (WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V)
    return {
        "bands": {str(code): [list(point) for point in curve] for code, curve in bands_points.items()},
        "pump_up": [[v, pump.up_a(v)] for v in controls],
        "pump_down": [[v, pump.down_a(v)] for v in controls],
        "filter": {name: float(getattr(loop_filter, name)) for name in FILTER_NAMES},
        "doublet": {"fast_ratio": doublet.fast_ratio, "slow_s": doublet.slow_s},
        "window": {"late_s": window.late_s, "early_s": window.early_s},
        "divider_delay_s": divider_delay,
        "reset_delay_s": reset_delay,
        "vdd": vdd,
        "references_hz": references,
    }


def run_lock_times(folder, setup):
    """pll_ctrl in Icarus through cocotb on the fitted loop, one run from reset for each reference."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    setup_path, results_path = folder / "lock_setup.json", folder / "lock_results.json"
    setup_path.write_text(json.dumps(setup, indent=1))
    if results_path.exists():
        results_path.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / source for source in CONTROLLER], hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "lock_build.log")
        runner.test(hdl_toplevel="pll_ctrl", test_module="lock_time_cases", build_dir=folder / "sim_build", test_dir=folder,
                    extra_env={"LOCK_SETUP": str(setup_path), "LOCK_RESULTS": str(results_path),
                               "PYTHONPATH": f"{ROOT}:{ROOT / 'benches'}"},
                    log_file=folder / "lock_cocotb.log")
    except Exception as error:
        fail(f"the lock-time simulation failed: {error}")
    try:
        return json.loads(results_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        fail(f"no lock-time results: {error}")


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")

    # oscillator table from the settled bias: every band at vdd/2, then the window's ends in the bands that the
    # reference range uses, each stage in two halves at once
    initial, _ = settled_bias(folder, header, netlist, vdd)
    table = {}
    logs = []

    def measure(name, points):
        halves = [points[:len(points) // 2], points[len(points) // 2:]]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            decks = [with_fast_solver(frequency_deck(header, netlist, vdd, half, initial=initial)) for half in halves]
            found = list(pool.map(lambda item: run_deck(folder, f"{name}{item[0]}", item[1]), enumerate(decks)))
        for log, half in zip(found, halves):
            table.update(read_points(log, half))
        logs.extend(found)

    middle = round(vdd / 2, 4)
    measure("bands", [(band, middle) for band in range(16)])
    used = used_bands({band: table[(band, middle)][0] for band in range(16)}, REFERENCE_ENDS_HZ)
    print(f"bands the reference range uses: {' '.join(map(str, used))}")
    points = frequency_points(vdd)
    measure("ends", [(band, v) for band, v in points if band in used and v != middle])
    curves = {band: [(v, table[(band, v)][0]) for b, v in points if b == band and (band, v) in table] for band in range(16)}
    bands = model.BandTable(curves)

    # lock points
    try:
        locks = [bands.pick_band(target) for target in TARGETS_HZ]
    except ValueError as error:
        fail(str(error))
    gains = [bands.gain(band, vctrl) for band, vctrl in locks]
    if min(gains) <= 0:
        fail(f"K_VCO is not positive at a lock point ({min(gains) / 1e6:.1f} MHz/V)")
    centre = TARGETS_HZ.index(4.0e9)
    centre_band, centre_vctrl = locks[centre]

    # block runs two at a time, the filter and varactors by .ac at each lock point and at the window's ends, the
    # slices' shares of K_VCO at 4.0 GHz, the pump and PFD, pd_wide's thresholds and the dividers' delay
    filter_points = locks + [(centre_band, WINDOW_MARGIN_V), (centre_band, vdd - WINDOW_MARGIN_V)]
    swing = read_swing("\n".join(logs), centre_band, middle)
    decks = {
        "pump_pfd": pump_and_pfd_deck(header, netlist, vdd),
        "shares": with_fast_solver(share_deck(header, netlist, vdd, centre_band, centre_vctrl, initial)),
        "pd_wide": wide_deck(header, netlist, vdd),
        "dividers": divider_deck(header, netlist, swing),
        "filter": filter_deck(header, netlist, vdd, filter_points),
        "noise": noise_deck(header, netlist, vdd, swing, [vctrl for _, vctrl in locks]),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        block_logs = {name: run.result() for name, run in runs.items()}
    pump = read_pump(block_logs["pump_pfd"], vdd)
    reset_delay = read_reset_delay(block_logs["pump_pfd"])
    window = read_wide(block_logs["pd_wide"], vdd)
    divider_delay, divider_links = read_divider_delay(folder, vdd)
    shares = read_shares(block_logs["shares"])
    fits = [read_filter(folder, index, FILTER_GUESS) for index in range(len(filter_points))]
    temperature = read_temperature(block_logs["noise"], number(setting("SIGNOFF_TEMP"), "SIGNOFF_TEMP"))
    pump_noises = read_pump_noise(folder, [vctrl for _, vctrl in locks])
    switching = read_switching_noise(folder, block_logs["noise"], vdd)

    # doublet at each lock point, the slices' responses weighted by their shares at 4.0 GHz
    doublets, doublet_misses = [], []
    for index in range(len(locks)):
        frequency, responses = read_varactors(folder, index)
        try:
            doublet, miss = fit_doublet(frequency, weighted_response(responses, shares))
        except ValueError as error:
            fail(f"filter{index}.txt: {error}")
        doublets.append(doublet)
        doublet_misses.append(miss)
    slowest, slowest_at = least_fast(doublets)
    print("doublet at each lock point (kvco_fast_ratio and kvco_slow_ns print the smallest a and its tau): "
          + ", ".join(f"{target / 1e9:.1f} GHz {doublet.fast_ratio:.4f} with {doublet.slow_s * 1e9:.0f} ns"
                      for target, doublet in zip(TARGETS_HZ, doublets)))
    print("slices' shares of K_VCO are measured by frequency, at the 4.0 GHz lock point: "
          + ", ".join(f"slice {index} {shares[index] / 1e6:.1f} MHz/V" for index in range(SLICES)))
    print("dividers' delay by stage, from the oscillator's edge to fb: "
          + " ".join(f"{link * 1e12:.1f}" for link in divider_links) + " ps")
    print("the doublet comes from an .ac at the DC operating point, while under oscillation each varactor "
          "sees about 1.3 V peak to peak")

    # linear loop at each lock point, unsampled, and the edge model's step against it
    bandwidths, peakings, agreements = [], [], []
    for index, (target, (band, vctrl), (values, _)) in enumerate(zip(TARGETS_HZ, locks, fits)):
        reference_hz = target / model.loop.DIVIDE
        parameters = model.LoopParameters(filter=values, pump=pump, bands=bands, reset_delay_s=reset_delay, vdd=vdd,
                                          doublet=doublets[index], window=window)
        gain = model.open_loop(parameters, band, vctrl)
        try:
            bandwidths.append(model.bandwidth_hz(gain))
        except ValueError as error:
            fail(f"band {band} at {vctrl:.3f} V: {error}")
        peakings.append(model.peaking_db(gain))
        edge = model.phase_step_response(parameters, band, STEP_S, reference_hz=reference_hz)
        linear = model.step_errors(parameters, band, vctrl, STEP_S, reference_hz=reference_hz)
        agreements.append(np.max(np.abs(edge - linear)) / STEP_S * 100)

    # random jitter at each lock point; the oscillator's estimate runs once, at the 4.0 GHz lock point, whose band
    # is the corner's locked band or its neighbour, since a second run costs about 2 CPU-minutes
    try:
        oscillator = oscillator_noise(folder, header, netlist, vdd, centre_band, centre_vctrl, initial=initial)
    except ValueError as error:
        fail(f"the oscillator's noise estimate: {error}")
    jitters, spectra = [], []
    for index, (target, (band, vctrl), (values, _)) in enumerate(zip(TARGETS_HZ, locks, fits)):
        parameters = model.LoopParameters(filter=values, pump=pump, bands=bands, reset_delay_s=reset_delay, vdd=vdd,
                                          doublet=doublets[index], window=window, divider_delay_s=divider_delay)
        delay = model.loop_delay(target / model.loop.DIVIDE, divider_delay)
        try:
            grid, sources = noise_at(parameters, band, vctrl, target, delay, oscillator, pump_noises[index], switching,
                                     temperature)
            total = sum(sources.values())
            parts = {name: one_phase_jitter_s(grid, sources[name], target) for name in NOISE_SOURCES}
            jitters.append((one_phase_jitter_s(grid, total, target), parts))
        except ValueError as error:
            fail(f"random jitter at {target / 1e9:.1f} GHz: {error}")
        spectra.append((grid, sources, total))
    try:
        rj_worst, rj_at = jitter.worst([total for total, _ in jitters])
    except ValueError as error:
        fail(f"random jitter: {error}")
    grid, sources, total = spectra[rj_at]
    rows = [",".join(["offset_hz", *NOISE_SOURCES, "total"])]
    rows += [",".join(f"{value:.6e}" for value in (grid[i], *(sources[name][i] for name in NOISE_SOURCES), total[i]))
             for i in range(grid.size)]
    (Path(folder) / "phase_noise.csv").write_text("\n".join(rows) + "\n")
    print("random jitter is an estimate from simulated sensitivities and device noise (the oscillator's impulse "
          "sensitivity and .noise at its bias points, the pump's and ph0 chain's .noise, the filter's 4kTR), "
          "through the model's linear loop; it is not measured in a transient")
    print(f"oscillator estimate at band {centre_band}, {centre_vctrl:.3f} V: {oscillator.frequency_hz / 1e9:.4f} GHz, "
          f"{float(oscillator.dbc_per_hz(1e6)):.1f} dBc/Hz at 1 MHz, corner {oscillator.corner_hz / 1e3:.0f} kHz, "
          f"FoM {oscillator.fom_db:.1f} dB")
    print(f"noise at {temperature:g} C; pump on-state noise at each lock point, 100 kHz and 10 MHz: "
          + ", ".join(f"{np.sqrt(noise.at([1e5])[0]) * 1e12:.1f} and {np.sqrt(noise.at([1e7])[0]) * 1e12:.1f} pA/rtHz"
                      for noise in pump_noises))
    print("switching points (noise at 1 MHz, slew): " + ", ".join(
        f"{point.stage.name} {np.sqrt(jitter.baseband([1e6], point.frequency_hz, point.density)[0]) * 1e9:.1f} nV/rtHz "
        f"{point.slew_v_per_s / 1e9:.2f} V/ns" for point in switching))
    for target, (value, parts) in zip(TARGETS_HZ, jitters):
        print(f"one phase's jitter at {target / 1e9:.1f} GHz: {value * 1e12:.3f} ps (" + ", ".join(
            f"{name} {parts[name] * 1e12:.3f}" for name in NOISE_SOURCES) + ")")
    rj_parts = jitters[rj_at][1]

    # sampled linear loop over the pump window in every used band
    centre_filter = fits[centre][0]
    loop = model.LoopParameters(filter=centre_filter, pump=pump, bands=bands, reset_delay_s=reset_delay, vdd=vdd,
                                doublet=doublets[centre], window=window, divider_delay_s=divider_delay)
    try:
        spread = window_loops(loop, used, [(where, values) for where, (values, _) in zip(filter_points, fits)], doublets, locks)
    except ValueError as error:
        fail(f"the linear loop over the pump window: {error}")
    (bandwidth_min, low_at), (bandwidth_max, high_at) = extremes([bandwidth for *_, bandwidth, _ in spread])
    (_, _), (peaking_max, peak_at) = extremes([peaking for *_, peaking in spread])
    for label, at in (("least bandwidth", low_at), ("greatest bandwidth", high_at), ("greatest peaking", peak_at)):
        band, vctrl, bandwidth, peaking = spread[at]
        print(f"{label}: band {band} at {vctrl:.3f} V, K_VCO {bands.gain(band, vctrl) / 1e6:.1f} MHz/V, "
              f"{bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB")

    # lock from reset with the controller, on the filter and doublet at 4.0 GHz
    try:
        references = lock_references(bands, vdd)
    except ValueError as error:
        fail(str(error))
    results = run_lock_times(folder, lock_setup(curves, pump, reset_delay, vdd, centre_filter, doublets[centre], window,
                                                divider_delay, references))
    for result in results:
        if "error" in result:
            print(f"lock run {result['reference_hz'] / 1e6:.4f} MHz: {result['error']}")
        else:
            print(f"lock run {result['reference_hz'] / 1e6:.4f} MHz: band {result['band']}, flag {result['lock_us']:.2f} us, "
                  f"settled {result['settled_us']:.2f} us, vctrl {result['vctrl']:.3f} V")
    for result in results:
        if result.get("band") in bands.borrowed:
            fail(f"lock run {result['reference_hz'] / 1e6:.4f} MHz ended in band {result['band']}, which was measured at "
                 "vdd/2 alone; the bands the reference range uses were chosen too narrow")
    try:
        lock_time, slowest_reference = worst_lock(results)
    except ValueError as error:
        fail(str(error))
    (kvco_min, _), (kvco_max, _) = extremes(gains)
    (lock_bandwidth_min, _), (lock_bandwidth_max, _) = extremes(bandwidths)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    # bandwidth_mhz is printed twice, the least and the greatest over the pump window in the used bands, so that
    # the row judges both ends of its 2 to 5 MHz window; peaking_db is the greatest
    figures = [
        ("lock_time_us", lock_time),
        ("lock_time_reference_mhz", slowest_reference / 1e6),
        ("lock_runs", len(results)),
        ("bandwidth_mhz", bandwidth_min / 1e6),
        ("bandwidth_mhz", bandwidth_max / 1e6),
        ("peaking_db", peaking_max),
        ("window_points", len(spread)),
        ("bandwidth_lock_min_mhz", lock_bandwidth_min / 1e6),
        ("bandwidth_lock_max_mhz", lock_bandwidth_max / 1e6),
        ("peaking_lock_db", max(peakings)),
        ("kvco_min_mhz_per_v", kvco_min / 1e6),
        ("kvco_max_mhz_per_v", kvco_max / 1e6),
        ("kvco_fast_ratio", slowest.fast_ratio),
        ("kvco_slow_ns", slowest.slow_s * 1e9),
        ("kvco_fast_ratio_target_mhz", TARGETS_HZ[slowest_at] / 1e6),
        ("kvco_fast_ratio_max", max(doublet.fast_ratio for doublet in doublets)),
        ("doublet_fit_miss", max(doublet_misses)),
        *((f"kvco_slice{index}_mhz_per_v", shares[index] / 1e6) for index in range(SLICES)),
        ("pd_wide_late_ps", window.late_s * 1e12),
        ("pd_wide_early_ps", window.early_s * 1e12),
        ("dead_pump_offset_mhz", dead_pump_offset_hz(window, max(REFERENCE_ENDS_HZ)) / 1e6),
        ("divider_delay_ps", divider_delay * 1e12),
        ("icp_ua", pump.average_a(vdd / 2) * 1e6),
        ("reset_delay_ps", reset_delay * 1e12),
        ("band_3900", locks[0][0]),
        ("band_4000", locks[1][0]),
        ("band_4100", locks[2][0]),
        ("r1_kohm", centre_filter.r1 / 1e3),
        ("c1_pf", centre_filter.c1 * 1e12),
        ("c2_pf", centre_filter.c2 * 1e12),
        ("r3_kohm", centre_filter.r3 / 1e3),
        ("c3_pf", centre_filter.c3 * 1e12),
        ("r4_kohm", centre_filter.r4 / 1e3),
        ("c4_pf", centre_filter.c4 * 1e12),
        ("filter_fit_miss_pct", max(miss for _, miss in fits) * 100),
        ("step_disagreement_pct", max(agreements)),
        ("rj_ps", rj_worst * 1e12),
        *((f"rj_{name}_ps", rj_parts[name] * 1e12) for name in NOISE_SOURCES),
        ("rj_target_mhz", TARGETS_HZ[rj_at] / 1e6),
        ("oscillator_white_dbc_1mhz", oscillator.white_dbc_at_1mhz),
        ("cpu_s", cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
