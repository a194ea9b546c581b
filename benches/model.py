#!/usr/bin/env python3
"""Loop model bench: fits the edge-by-edge model from short block runs at one corner, and runs pll_ctrl on it for lock time."""
import concurrent.futures
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Run as a script, its own folder comes first on the path and the script would shadow the model
# package, so that folder goes to the end.
if sys.path and Path(sys.path[0]).resolve() == ROOT / "benches":
    sys.path.pop(0)
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import model  # noqa: E402
from model.fit import fit_filter  # noqa: E402
from pllmeas.wave import read_table  # noqa: E402
from vco_tune import (CIRCUIT, WINDOW_MARGIN_V, band_lines, deck_header, fail, frequency_deck, number,  # noqa: E402
                      read_points, run_deck, setting, settled_bias)

TARGETS_HZ = (3.9e9, 4.0e9, 4.1e9)
REFERENCE_ENDS_HZ = (121.875e6, 128.125e6)
# reference positions across the band step that holds 4.0 GHz, besides the range's two ends
STEP_POSITIONS = 4
CONTROLLER = ["rtl/pll_ctrl_sync.sv", "rtl/pll_ctrl_counter.sv", "rtl/pll_ctrl_lock.sv", "rtl/pll_ctrl_watchdog.sv",
              "rtl/pll_ctrl.sv"]
STEP_S = 10e-12
# the planned filter, a start for the fit only
FILTER_GUESS = model.FilterValues(r1=11.5e3, c1=45e-12, c2=1.15e-12, r3=2.25e3, c3=2.21e-12)
FILTER_VECTORS = ("y_re", "y_im", "c1_re", "c1_im", "ctrl_re", "ctrl_im")

PUMP_AND_PFD = """
vsupply vdd 0 {vdd}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1

* pump with up or dn held on
vupcontrol upcontrol 0 {vdd}
vdncontrol dncontrol 0 {vdd}
xupinv upcontrol 0 0 vdd vdd upstatic sky130_fd_sc_hd__inv_1
xupbinv upstatic 0 0 vdd vdd upbstatic sky130_fd_sc_hd__inv_1
xdninv dncontrol 0 0 vdd vdd dnstatic sky130_fd_sc_hd__inv_1
xdnbinv dnstatic 0 0 vdd vdd dnbstatic sky130_fd_sc_hd__inv_1
xcpstatic vdd 0 upstatic upbstatic dnstatic dnbstatic tie_high tie_low nb_cp vcpstatic cp
vstatic vcpstatic 0 {half}

* ref and fb together through equal chains, pfd driving a pump held at vdd/2
vedge edge 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
xrefinv1 edge 0 0 vdd vdd refn sky130_fd_sc_hd__inv_1
xrefinv2 refn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xfbinv1 edge 0 0 vdd vdd fbn sky130_fd_sc_hd__inv_1
xfbinv2 fbn 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
xpfd vdd 0 ref fb up upb dn dnb clk_ctrl pd_wide pfd
xcpload vdd 0 up upb dn dnb tie_high tie_low nb_cp vcpload cp
vload vcpload 0 {half}
"""


def frequency_points(vdd):
    controls = (WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V)
    return [(band, round(v, 4)) for band in range(16) for v in controls]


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


def pump_and_pfd_deck(header, netlist, vdd):
    low, high = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    circuit = PUMP_AND_PFD.replace("{vdd}", f"{vdd:.4f}").replace("{half}", f"{vdd / 2:.4f}")
    lines = [deck_header("pump currents and pfd reset delay", header, netlist), circuit, ".control", "set num_threads=1"]
    for direction, source in (("up", "vupcontrol"), ("dn", "vdncontrol")):
        # up and dn are on with their control low; the pump sources up current into vcp
        sign = "" if direction == "up" else "-"
        lines += [f"alter {source} dc = 0", f"dc vstatic {low:.4f} {high:.4f} {(high - low) / 2:.4f}",
                  f"let current = {sign}i(vstatic)"]
        for index, v in enumerate((low, vdd / 2, high)):
            lines += [f"let point = current[{index}]", f'echo "pump {direction} {v:.4f} $&point"']
        lines += [f"alter {source} dc = {vdd:.4f}", "destroy all"]
    half = f"{vdd / 2:.4f}"
    lines += ["tran 1p 11n 0 5p"]
    for node in ("up", "dn"):
        lines += [f"meas tran {node}_rise when v({node})={half} rise=1 td=8.5n",
                  f"meas tran {node}_fall when v({node})={half} fall=1 td=8.5n"]
    lines += ["let up_width = up_fall - up_rise", "let dn_width = dn_fall - dn_rise",
              'echo "widths $&up_width $&dn_width"', "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_deck(header, netlist, vdd, points):
    lines = [deck_header("loop filter with the oscillator's vctrl load", header, netlist), CIRCUIT,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, vctrl) in enumerate(points):
        lines += band_lines(band, vdd)
        lines += [
            f"alterparam control = {vctrl:.4f}",
            "reset",
            "alter vcontrol ac = 1",
            "ac dec 10 1k 300meg",
            "let admittance = -i(vcontrol)/v(vcp)",
            "let ratio1 = v(xfilter.vc1)/v(vcp)",
            "let ratio3 = v(vctrl)/v(vcp)",
            "let y_re = real(admittance)",
            "let y_im = imag(admittance)",
            "let c1_re = real(ratio1)",
            "let c1_im = imag(ratio1)",
            "let ctrl_re = real(ratio3)",
            "let ctrl_im = imag(ratio3)",
            f"wrdata filter{index}.txt " + " ".join(FILTER_VECTORS),
            "destroy all",
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_pump(log, vdd):
    found = {"up": {}, "dn": {}}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["pump"]:
            if len(fields) != 4 or fields[1] not in found:
                fail(f"garbled line: {line!r}")
            found[fields[1]][round(number(fields[2], "pump vcp"), 4)] = number(fields[3], f"pump current in {line!r}")
    controls = [round(v, 4) for v in (WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V)]
    curves = {}
    for direction, currents in found.items():
        missing = [v for v in controls if v not in currents]
        if missing:
            fail(f"no pump {direction} current at vcp {missing[0]:.3f} V")
        curves[direction] = [(v, currents[v]) for v in controls]
    try:
        return model.Pump(curves["up"], curves["dn"])
    except ValueError as error:
        fail(str(error))


def read_reset_delay(log):
    widths = [line.split() for line in log.splitlines() if line.split()[:1] == ["widths"]]
    if len(widths) != 1 or len(widths[0]) != 3:
        fail("no pfd pulse widths in the log")
    up, down = (number(field, "pfd pulse width") for field in widths[0][1:])
    if not (0 < up < 1e-9 and 0 < down < 1e-9):
        fail(f"pfd pulse widths {up * 1e12:.1f} and {down * 1e12:.1f} ps are not a reset pulse")
    return (up + down) / 2


def read_filter(folder, index, guess):
    path = Path(folder) / f"filter{index}.txt"
    try:
        table = read_table(path, FILTER_VECTORS)
    except ValueError as error:
        fail(str(error))
    frequency = table["y_re"][0]
    parts = [table[f"{name}_re"][1] + 1j * table[f"{name}_im"][1] for name in ("y", "c1", "ctrl")]
    try:
        return fit_filter(frequency, *parts, guess)
    except ValueError as error:
        fail(f"{path.name}: {error}")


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


def lock_setup(bands_points, pump, reset_delay, vdd, loop_filter, references):
    controls = (WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V)
    return {
        "bands": {str(code): [list(point) for point in curve] for code, curve in bands_points.items()},
        "pump_up": [[v, pump.up_a(v)] for v in controls],
        "pump_down": [[v, pump.down_a(v)] for v in controls],
        "filter": {"r1": loop_filter.r1, "c1": loop_filter.c1, "c2": loop_filter.c2, "r3": loop_filter.r3, "c3": loop_filter.c3},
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

    def measure(name, points):
        halves = [points[:len(points) // 2], points[len(points) // 2:]]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            logs = list(pool.map(lambda item: run_deck(folder, f"{name}{item[0]}",
                                                       frequency_deck(header, netlist, vdd, item[1], initial=initial)),
                                 enumerate(halves)))
        for log, half in zip(logs, halves):
            table.update(read_points(log, half))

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

    # filter at each lock point, pump and pfd beside it
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        filter_run = pool.submit(run_deck, folder, "filter", filter_deck(header, netlist, vdd, locks))
        blocks_run = pool.submit(run_deck, folder, "pump_pfd", pump_and_pfd_deck(header, netlist, vdd))
        filter_run.result()
        blocks_log = blocks_run.result()
    pump = read_pump(blocks_log, vdd)
    reset_delay = read_reset_delay(blocks_log)
    fits = [read_filter(folder, index, FILTER_GUESS) for index in range(len(locks))]

    # linear loop at each lock point
    bandwidths, peakings, agreements = [], [], []
    for target, (band, vctrl), (values, _) in zip(TARGETS_HZ, locks, fits):
        reference_hz = target / model.loop.DIVIDE
        parameters = model.LoopParameters(values, pump, bands, reset_delay, vdd)
        gain = model.open_loop(parameters, band, vctrl)
        try:
            bandwidths.append(model.bandwidth_hz(gain))
        except ValueError as error:
            fail(f"band {band} at {vctrl:.3f} V: {error}")
        peakings.append(model.peaking_db(gain))
        edge = model.phase_step_response(parameters, band, STEP_S, reference_hz=reference_hz)
        linear = model.step_errors(parameters, band, vctrl, STEP_S, reference_hz=reference_hz)
        agreements.append(np.max(np.abs(edge - linear)) / STEP_S * 100)

    middle = TARGETS_HZ.index(4.0e9)
    centre_filter = fits[middle][0]

    # lock from reset with the controller, on the filter fitted at 4.0 GHz
    try:
        references = lock_references(bands, vdd)
    except ValueError as error:
        fail(str(error))
    results = run_lock_times(folder, lock_setup(curves, pump, reset_delay, vdd, centre_filter, references))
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
        lock_time, slowest = worst_lock(results)
    except ValueError as error:
        fail(str(error))
    (kvco_min, _), (kvco_max, _) = extremes(gains)
    (bandwidth_min, _), (bandwidth_max, _) = extremes(bandwidths)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    # bandwidth_mhz is printed twice, the least and the greatest over the lock points, so that
    # the row judges both ends of its 2 to 5 MHz window; peaking_db is the greatest
    figures = [
        ("lock_time_us", lock_time),
        ("lock_time_reference_mhz", slowest / 1e6),
        ("lock_runs", len(results)),
        ("bandwidth_mhz", bandwidth_min / 1e6),
        ("bandwidth_mhz", bandwidth_max / 1e6),
        ("peaking_db", max(peakings)),
        ("kvco_min_mhz_per_v", kvco_min / 1e6),
        ("kvco_max_mhz_per_v", kvco_max / 1e6),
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
        ("filter_fit_miss_pct", max(miss for _, miss in fits) * 100),
        ("step_disagreement_pct", max(agreements)),
        ("cpu_s", cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
