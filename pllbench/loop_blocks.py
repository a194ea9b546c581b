from pathlib import Path

import model
from model.fit import fit_filter
from pllmeas.wave import read_table

from .failure import fail
from .ngspice import deck_header
from .oscillator import CIRCUIT, WINDOW_MARGIN_V, band_lines
from .settings import number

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
