import csv
import math
import os
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.5, 1.0)
COLUMNS = ("vds", "vgs", "id_per_um", "gm_per_um", "gds_per_um", "cgg_per_um")
DELAY_COLUMNS = ("wn_um", "wp_um", "load_ff", "fall_ps", "rise_ps", "delay_ps")


class TableError(ValueError):
    pass


def folder():
    """The table folder: $PLL_TABLES, or build/tables under the repository root."""
    override = os.environ.get("PLL_TABLES")
    if override:
        return Path(override)
    return Path(__file__).resolve().parent.parent / "build" / "tables"


def read_csv(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read table {path}: {error}; run 'make tables' first") from None
    if not rows or tuple(field.strip() for field in rows[0]) != columns:
        raise TableError(f"{path}: header must be {','.join(columns)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(columns):
            raise TableError(f"{path} line {number}: {len(row)} fields, expected {len(columns)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise TableError(f"{path} line {number}: not a number: {','.join(row)}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise TableError(f"{path} line {number}: value not finite")
        values.append(numbers)
    if not values:
        raise TableError(f"{path}: no data")
    return np.array(values)


def length_tag(length_um):
    return f"l{length_um:.2f}".replace(".", "p")


class Curve:
    """One vgs sweep at fixed vds, cut to the branch below strong inversion where gm/id falls as vgs rises."""

    def __init__(self, vds, rows, source):
        order = np.argsort(rows[:, 1])
        rows = rows[order]
        if np.any(np.diff(rows[:, 1]) <= 0):
            raise TableError(f"{source}: repeated vgs at vds = {vds:g}")
        if np.any(rows[:, 2] <= 0):
            raise TableError(f"{source}: id not positive at vds = {vds:g}")
        gmid = rows[:, 3] / rows[:, 2]
        # the pfet model has a hump in weak inversion, so the curve starts where gm/id stops rising
        stop = len(gmid)
        start = stop - 1
        while start > 0 and gmid[start - 1] > gmid[start]:
            start -= 1
        if stop - start < 2:
            raise TableError(f"{source}: no falling gm/id branch at vds = {vds:g}")
        self.vds = float(vds)
        self.source = source
        self.gmid = gmid[start:stop]
        self.rows = rows[start:stop]

    def at(self, gmid):
        low, high = self.gmid[-1], self.gmid[0]
        if not low <= gmid <= high:
            raise TableError(
                f"{self.source}: gm/id {gmid:g} /V outside the table's {low:.3g} to {high:.3g} /V at vds = {self.vds:g}"
            )
        # np.interp needs a rising abscissa and gm/id falls with vgs
        vgs = float(np.interp(gmid, self.gmid[::-1], self.rows[::-1, 1]))
        sweep = self.rows[:, 1]
        return {
            "vgs": vgs,
            "id_per_um": float(np.exp(np.interp(vgs, sweep, np.log(self.rows[:, 2])))),
            "gm_per_um": float(np.interp(vgs, sweep, self.rows[:, 3])),
            "gds_per_um": float(np.interp(vgs, sweep, self.rows[:, 4])),
            "cgg_per_um": float(np.interp(vgs, sweep, self.rows[:, 5])),
        }


class Table:
    """gm/id table of one device and length at the typical corner, per um of width."""

    def __init__(self, device, length_um, path):
        rows = read_csv(path, COLUMNS)
        self.device = device
        self.length_um = length_um
        self.curves = [Curve(vds, rows[rows[:, 0] == vds], path.name) for vds in np.unique(rows[:, 0])]
        self.vds = [curve.vds for curve in self.curves]

    def at_gmid(self, gmid, vds=0.9):
        """Operating point at a gm/id (/V) and vds (V, magnitude for the pfet).

        A vds between two tabulated values is interpolated linearly. Keys: id_per_um (A/um),
        vgs (V, magnitude), gm_per_um (S/um), gds_per_um (S/um), cgg_per_um (F/um, overlap
        included) and ft_hz.
        """
        if not self.vds[0] <= vds <= self.vds[-1]:
            raise TableError(f"{self.device} l={self.length_um:g}: vds {vds:g} V outside {self.vds[0]:g} to {self.vds[-1]:g} V")
        upper = int(np.searchsorted(self.vds, vds))
        if math.isclose(self.vds[upper], vds, rel_tol=0, abs_tol=1e-9):
            point = self.curves[upper].at(gmid)
        else:
            below = self.curves[upper - 1].at(gmid)
            above = self.curves[upper].at(gmid)
            weight = (vds - self.vds[upper - 1]) / (self.vds[upper] - self.vds[upper - 1])
            point = {key: below[key] + weight * (above[key] - below[key]) for key in below}
        point["ft_hz"] = point["gm_per_um"] / (2 * math.pi * point["cgg_per_um"])
        return point


def check_device(device, length_um):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; tables exist for {', '.join(DEVICES)}")
    if not any(math.isclose(length_um, length, abs_tol=1e-9) for length in LENGTHS):
        raise TableError(f"no table for l = {length_um:g} um; lengths are {', '.join(f'{length:g}' for length in LENGTHS)} um")


def load(device, length_um):
    check_device(device, length_um)
    return Table(device, length_um, folder() / f"{device}_{length_tag(length_um)}.csv")


def width_for(device, length_um, current_a, gmid, vds=0.9):
    """Width in um that carries current_a (A) at the given gm/id."""
    if not current_a > 0:
        raise TableError(f"current must be positive, got {current_a:g} A")
    return current_a / load(device, length_um).at_gmid(gmid, vds)["id_per_um"]


def inverter_delay_ps(wn_um, wp_um, load_ff):
    """Mean of the rise and fall 50 % delays of an nfet_01v8/pfet_01v8 l=0.15 inverter at typical.

    The inverter is driven by a copy of itself, and load_ff is the capacitance beyond its own
    drains. The table grid is interpolated linearly in wn, wp and the load.
    """
    path = folder() / "inverter_delay.csv"
    rows = read_csv(path, DELAY_COLUMNS)
    axes = [np.unique(rows[:, column]) for column in range(3)]
    if len(rows) != len(axes[0]) * len(axes[1]) * len(axes[2]):
        raise TableError(f"{path}: not a full wn, wp, load grid")
    grid = np.full([len(axis) for axis in axes], np.nan)
    for row in rows:
        grid[tuple(int(np.searchsorted(axes[column], row[column])) for column in range(3))] = row[5]
    if np.isnan(grid).any():
        raise TableError(f"{path}: not a full wn, wp, load grid")
    for value, axis, name in zip((wn_um, wp_um, load_ff), axes, ("wn_um", "wp_um", "load_ff")):
        if not axis[0] <= value <= axis[-1]:
            raise TableError(f"{name} = {value:g} outside the table's {axis[0]:g} to {axis[-1]:g}")
    return float(RegularGridInterpolator(axes, grid)([wn_um, wp_um, load_ff])[0])
