#!/usr/bin/env python3
"""Write the gm/ID and inverter delay tables of the typical corner as CSV files."""
import csv
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.edges import crossings  # noqa: E402
from pllmeas.wave import read_table  # noqa: E402

LIBRARY = ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
DEVICES = ["nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"]
LENGTHS = [0.15, 0.5, 1.0]
WIDTH = 2.0
VDS = [0.1, 0.3, 0.6, 0.9, 1.2, 1.8]
VGS_STEP = 0.01
QUANTITIES = ["id", "gm", "gds", "cgg", "cgso", "cgdo"]

INVERTER_WN = [0.5, 1.0, 1.5, 2.0, 3.0, 4.0]
INVERTER_WP = [1.0, 2.0, 3.0, 4.0, 6.0, 8.0]
LOADS_FF = [2.0, 5.0, 10.0, 20.0, 50.0, 100.0]
VDD = 1.8
PERIOD_PS = 2000.0


class TableError(Exception):
    pass


def length_tag(length):
    return f"l{length:.2f}".replace(".", "p")


def junctions(width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


def run_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise TableError(f"cannot run ngspice: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:5]) or log[-2000:]
        raise TableError(f"ngspice failed on {name} (exit {result.returncode}):\n{detail}")


def read_columns(path, names):
    try:
        table = read_table(path, names)
    except ValueError as error:
        raise TableError(str(error)) from None
    columns = {name: values for name, (scale, values) in table.items()}
    columns["scale"] = next(iter(table.values()))[0]
    return columns


def instance(device, length):
    return f"x{device}_{length_tag(length)}"


def vector(device, length, quantity):
    return f"@m.{instance(device, length)}.msky130_fd_pr__{device}[{quantity}]"


def gmid_deck():
    lines = ["gm/id characterization", LIBRARY]
    for device in DEVICES:
        for length in LENGTHS:
            # the pfet source sits on the swept gate node, so its vsg equals vg
            if device.startswith("n"):
                nodes = "dn g 0 0"
            else:
                nodes = "dp 0 g g"
            lines.append(
                f"{instance(device, length)} {nodes} sky130_fd_pr__{device} "
                f"w={WIDTH} l={length} nf=1 {junctions(WIDTH)}"
            )
    lines += ["vg g 0 0", "vdn dn 0 0.9", "vdp g dp 0.9", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    vectors = [vector(device, length, quantity)
               for device in DEVICES for length in LENGTHS for quantity in QUANTITIES]
    lines.append("save " + " ".join(vectors))
    for index, vds in enumerate(VDS):
        lines += [f"alter vdn dc = {vds}", f"alter vdp dc = {vds}",
                  f"dc vg 0 {VDD} {VGS_STEP}", f"wrdata gmid_{index}.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def gmid_tables(folder):
    text, vectors = gmid_deck()
    run_ngspice(text, folder, "gmid")
    tables = {}
    for index, vds in enumerate(VDS):
        columns = read_columns(folder / f"gmid_{index}.txt", vectors)
        vgs = columns["scale"]
        expected = round(VDD / VGS_STEP) + 1
        if len(vgs) != expected:
            raise TableError(f"gmid_{index}.txt: {len(vgs)} sweep points, expected {expected}")
        for device in DEVICES:
            for length in LENGTHS:
                values = {quantity: columns[vector(device, length, quantity)] for quantity in QUANTITIES}
                rows = tables.setdefault((device, length), [])
                for point, gate in enumerate(vgs):
                    # cgg of the model excludes the overlap capacitances, so they are added
                    cgg = values["cgg"][point] + values["cgso"][point] + values["cgdo"][point]
                    rows.append([vds, gate, abs(values["id"][point]) / WIDTH, values["gm"][point] / WIDTH,
                                 values["gds"][point] / WIDTH, cgg / WIDTH])
    return tables


def inverter_name(wn, wp, load):
    return f"{wn:g}_{wp:g}_{load:g}".replace(".", "p")


def inverter_deck():
    lines = ["inverter delay", LIBRARY, f"vdd vdd 0 {VDD}",
             f"vin in 0 pulse(0 {VDD} 100p 30p 30p {PERIOD_PS / 2 - 30:g}p {PERIOD_PS:g}p)"]
    outputs = []
    for wn in INVERTER_WN:
        for wp in INVERTER_WP:
            for load in LOADS_FF:
                name = inverter_name(wn, wp, load)
                # the first stage is a copy of the measured one and shapes its input edge
                for stage, (source, drain) in enumerate([("in", f"a_{name}"), (f"a_{name}", f"y_{name}")]):
                    lines.append(f"xn{stage}_{name} {drain} {source} 0 0 sky130_fd_pr__nfet_01v8 "
                                 f"w={wn} l=0.15 nf=1 {junctions(wn)}")
                    lines.append(f"xp{stage}_{name} {drain} {source} vdd vdd sky130_fd_pr__pfet_01v8 "
                                 f"w={wp} l=0.15 nf=1 {junctions(wp)}")
                lines.append(f"cl_{name} y_{name} 0 {load}f")
                outputs += [f"a_{name}", f"y_{name}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(outputs), f"tran 1p {PERIOD_PS:g}p 0 2p",
              "wrdata inverter.txt " + " ".join(f"v({node})" for node in outputs), ".endc", ".end", ""]
    return "\n".join(lines)


def single_edge(t, v, direction, what):
    times = crossings(t, v, VDD / 2, direction, hysteresis=0.05)
    if len(times) != 1:
        raise TableError(f"{what}: {len(times)} {direction} crossings, expected 1")
    return times[0]


def inverter_table(folder):
    run_ngspice(inverter_deck(), folder, "inverter")
    grid = [(wn, wp, load) for wn in INVERTER_WN for wp in INVERTER_WP for load in LOADS_FF]
    names = [inverter_name(*point) for point in grid]
    columns = read_columns(folder / "inverter.txt", [f"v({stage}_{name})" for name in names for stage in "ay"])
    t = columns["scale"]
    rows = []
    for point, name in zip(grid, names):
        a, y = columns[f"v(a_{name})"], columns[f"v(y_{name})"]
        fall = single_edge(t, y, "fall", name) - single_edge(t, a, "rise", name)
        rise = single_edge(t, y, "rise", name) - single_edge(t, a, "fall", name)
        if fall <= 0 or rise <= 0:
            raise TableError(f"{name}: delay not positive")
        rows.append([*point, fall * 1e12, rise * 1e12, (fall + rise) / 2 * 1e12])
    return rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_tables.py OUTPUT_FOLDER")
    output = Path(sys.argv[1])
    try:
        with tempfile.TemporaryDirectory(prefix="tables.") as scratch:
            folder = Path(scratch)
            tables = gmid_tables(folder)
            delays = inverter_table(folder)
    except TableError as error:
        sys.exit(f"make_tables: {error}")

    output.mkdir(parents=True, exist_ok=True)
    for (device, length), rows in tables.items():
        write_csv(output / f"{device}_{length_tag(length)}.csv",
                  ["vds", "vgs", "id_per_um", "gm_per_um", "gds_per_um", "cgg_per_um"], rows)
    write_csv(output / "inverter_delay.csv", ["wn_um", "wp_um", "load_ff", "fall_ps", "rise_ps", "delay_ps"], delays)
    print(f"make_tables: wrote {len(tables) + 1} tables to {output}")


if __name__ == "__main__":
    main()
