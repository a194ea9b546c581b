import math
from pathlib import Path

import pytest

from tools import area_estimate

CASES = Path(__file__).resolve().parent / "cases" / "area"


def netlists(name):
    return area_estimate.subcircuits((CASES / name).read_text())


def cells():
    return area_estimate.cell_sizes((CASES / "cells.lef").read_text())


def test_each_device_kind():
    area = area_estimate.block_area("block", netlists("block.spice"), cells())
    # MIM 11.86 x 10.4, resistor 1.9 x 25.71, inv_1 1.38 x 2.72
    assert area["mim"] == pytest.approx(123.344)
    assert area["resistor"] == pytest.approx(48.849)
    assert area["cell"] == pytest.approx(3.7536)
    # nfet (1.48 + 2 x 0.52) x (2 + 1.99), and the half's pfet (1.48 + 0.52) x (2 + 2.19)
    assert area["transistor"] == pytest.approx(10.0548 + 8.38)


def test_missing_size_fails():
    with pytest.raises(ValueError, match="without l"):
        area_estimate.block_area("garbled", netlists("garbled.spice"), cells())


def test_unknown_subcircuit_and_cell_fail():
    with pytest.raises(ValueError, match="not found"):
        area_estimate.block_area("nothing", netlists("block.spice"), cells())
    with pytest.raises(ValueError, match="no LEF size"):
        area_estimate.block_area("block", netlists("block.spice"), {"other": (1.0, 1.0)})


def test_lef_without_sizes_fails():
    with pytest.raises(ValueError):
        area_estimate.cell_sizes("MACRO x\nEND x\n")


def test_spiral_against_the_expression():
    # an octagon of 3 turns, 6 um wide at 2 um, 150 um across: d_in = 150 - 36 - 8 = 106 um
    outer, inner = 150e-6, 106e-6
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    inductance = 2.25 * 4e-7 * math.pi * 9 * average / (1 + 3.55 * fill)
    assert area_estimate.spiral_outer(inductance, 3, 6e-6, 2e-6) == pytest.approx(150e-6, rel=1e-6)
    # four times the inductance needs a coil well over twice as large, never the same one
    assert area_estimate.spiral_outer(4 * inductance, 3, 6e-6, 2e-6) > 2 * 150e-6


def test_spiral_rejects_nonsense():
    with pytest.raises(ValueError):
        area_estimate.spiral_outer(-1e-9, 3, 6e-6, 2e-6)
