from pathlib import Path

import numpy as np
import pytest

import model
from benches import loop as bench
from model.fit import filter_response, fit_doublet, weighted_response
from pllbench import loop_blocks

CASES = Path(__file__).resolve().parent / "cases" / "model"
FREQUENCIES = np.logspace(3, np.log10(300e6), 56)
DRAWN = model.FilterValues(r1=11e3, c1=55e-12, c2=0.5e-12, r3=1.2e3, c3=0.5e-12, r4=1.0e3, c4=2.4e-12)
SLICES = {0: (0.97, 1.6e-6), 1: (0.92, 1.4e-6), 2: (0.95, 1.2e-6)}
# the shares in tests/cases/model/shares.log
SHARES = {0: 12e6, 1: 48e6, 2: 70e6}


def slice_responses():
    return {index: model.Doublet(*values).response(2j * np.pi * FREQUENCIES) for index, values in SLICES.items()}


def write_filter_table(folder):
    columns = dict(zip(("y", "c1", "ctrl", "well"), filter_response(DRAWN, FREQUENCIES)))
    columns.update({f"var{index}": response for index, response in slice_responses().items()})
    rows = [" ".join(["frequency", *loop_blocks.FILTER_VECTORS])]
    for point, frequency in enumerate(FREQUENCIES):
        values = []
        for name in loop_blocks.FILTER_VECTORS:
            part = complex(columns[name[:-3]][point])
            values.append(part.real if name.endswith("_re") else part.imag)
        rows.append(" ".join(f"{value:.10e}" for value in [frequency, *values]))
    (folder / "filter0.txt").write_text("\n".join(rows) + "\n")


@pytest.fixture
def blocks(tmp_path, monkeypatch):
    """refit's block runs answered from known tables and logs instead of ngspice."""
    write_filter_table(tmp_path)
    logs = {"pump_pfd": (CASES / "pump_charge_tt.log").read_text(), "shares": (CASES / "shares.log").read_text(), "filter": ""}
    ran = []

    def run_deck(folder, name, text):
        ran.append(name)
        return logs[name]

    initial = {f"xvco.var{index}_{side}": "0.5" for index in range(3) for side in "pn"}
    monkeypatch.setattr(bench, "run_deck", run_deck)
    monkeypatch.setattr(bench, "settled_bias", lambda *arguments: (initial, 0.68))
    setup = bench.Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 0.6,
                        bench.Preset(band=7, vctrl=0.93), 125e6, {})
    return setup, ran


def test_refit_takes_the_fourth_order_filter_and_the_weighted_doublet(blocks):
    setup, ran = blocks
    shape = [(0.88, 3.995e9), (0.93, 4.0e9), (0.98, 4.005e9)]
    errors, offset, fitted = bench.refit(setup, shape, 0.93, 4.0e9, 100e-12)
    assert sorted(ran) == ["filter", "pump_pfd", "shares"]
    expected, _ = fit_doublet(FREQUENCIES, weighted_response(slice_responses(), SHARES))
    assert fitted["kvco_fast_ratio"] == pytest.approx(expected.fast_ratio, abs=1e-3)
    assert fitted["kvco_slow_ns"] == pytest.approx(expected.slow_s * 1e9, rel=2e-3)
    # the heaviest slice, 2, has 0.95 at once and the lightest, 0, 0.97
    assert 0.93 < fitted["kvco_fast_ratio"] < 0.96
    assert fitted["r4_kohm"] == pytest.approx(1.0, rel=1e-3) and fitted["c4_pf"] == pytest.approx(2.4, rel=1e-3)
    assert errors.size == bench.CYCLES and errors[0] == pytest.approx(100e-12, abs=1e-12)
    # the loop's answer to the 100 ps step overshoots within the 40 cycles, and settles within 10 ps of zero
    assert errors.min() < 0 and abs(offset) < 10e-12


def test_refit_stops_on_a_bad_share_log(blocks, monkeypatch):
    setup, _ = blocks
    logs = {"pump_pfd": (CASES / "pump_charge_tt.log").read_text(), "shares": (CASES / "shares_swapped.log").read_text(),
            "filter": ""}
    monkeypatch.setattr(bench, "run_deck", lambda folder, name, text: logs[name])
    with pytest.raises(SystemExit, match="slice 1"):
        bench.refit(setup, [(0.88, 3.995e9), (0.93, 4.0e9), (0.98, 4.005e9)], 0.93, 4.0e9, 100e-12)
