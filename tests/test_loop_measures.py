import math
from pathlib import Path

import numpy as np
import pytest

import model
from benches import loop_model
from model.fit import filter_response, fit_doublet, least_fast, weighted_response
from pllbench import loop_blocks, oscillator
from pllmeas.edges import chain_delay

CASES = Path(__file__).resolve().parent / "cases" / "model"
FREQUENCIES = np.logspace(3, np.log10(300e6), 56)
DRAWN = model.FilterValues(r1=11e3, c1=55e-12, c2=0.5e-12, r3=1.2e3, c3=0.5e-12, r4=1.0e3, c4=2.4e-12)


def doublet_response(fast, slow_s, frequencies=FREQUENCIES):
    return model.Doublet(fast, slow_s).response(2j * np.pi * frequencies)


# doublet fit and the slices' weights

def test_known_doublet_is_fitted_back():
    found, miss = fit_doublet(FREQUENCIES, doublet_response(0.93, 1.4e-6))
    assert miss < 1e-6
    assert found.fast_ratio == pytest.approx(0.93, abs=1e-6)
    assert found.slow_s == pytest.approx(1.4e-6, rel=1e-5)


def test_twice_the_time_constant_is_read_as_such():
    found, _ = fit_doublet(FREQUENCIES, doublet_response(0.93, 2.8e-6))
    assert found.slow_s == pytest.approx(2.8e-6, rel=1e-5)
    assert found.fast_ratio == pytest.approx(0.93, abs=1e-6)


def test_swapped_sign_does_not_fit():
    # v(var) - v(vwell) instead of v(vwell) - v(var)
    with pytest.raises(ValueError, match="does not fit one doublet"):
        fit_doublet(FREQUENCIES, -doublet_response(0.93, 1.4e-6))


@pytest.mark.parametrize("frequencies, response, message", [
    (FREQUENCIES, np.where(FREQUENCIES > 1e6, np.nan, 1.0), "not finite"),
    (FREQUENCIES[:6], doublet_response(0.93, 1.4e-6, FREQUENCIES[:6]), "at least 10"),
    (FREQUENCIES, doublet_response(0.93, 1.4e-6)[:-1], "at least 10"),
    (-FREQUENCIES, doublet_response(0.93, 1.4e-6), "not positive"),
])
def test_garbled_doublet_input_fails(frequencies, response, message):
    with pytest.raises(ValueError, match=message):
        fit_doublet(frequencies, response)


@pytest.mark.parametrize("shares", [{0: 30e6, 1: 90e6}, {0: 90e6, 1: 30e6}])
def test_unequal_slices_are_weighted_by_their_own_shares(shares):
    responses = {0: doublet_response(0.97, 1.6e-6), 1: doublet_response(0.91, 1.2e-6)}
    expected = (shares[0] * responses[0] + shares[1] * responses[1]) / (shares[0] + shares[1])
    weighted = weighted_response(responses, shares)
    assert np.allclose(weighted, expected, rtol=1e-12)
    # the immediate fraction is the shares' mean of the slices' own
    assert weighted[-1].real == pytest.approx((0.97 * shares[0] + 0.91 * shares[1]) / 120e6, abs=1e-4)
    found, _ = fit_doublet(FREQUENCIES, weighted)
    heavier = 0 if shares[0] > shares[1] else 1
    assert abs(found.fast_ratio - (0.97, 0.91)[heavier]) < 0.02


@pytest.mark.parametrize("shares, message", [
    ({0: 30e6, 1: -5e6}, "negative"),
    ({0: 30e6}, "differ"),
    ({0: 0.0, 1: 0.0}, "all zero"),
    ({0: 30e6, 1: float("nan")}, "finite"),
])
def test_bad_shares_fail(shares, message):
    responses = {0: doublet_response(0.97, 1.6e-6), 1: doublet_response(0.91, 1.2e-6)}
    with pytest.raises(ValueError, match=message):
        weighted_response(responses, shares)


@pytest.mark.parametrize("order", [(0.96, 0.92, 0.94), (0.92, 0.96, 0.94), (0.94, 0.96, 0.92)])
def test_least_fast_doublet_in_any_order(order):
    doublets = [model.Doublet(fast, 1e-6 * (index + 1)) for index, fast in enumerate(order)]
    found, index = least_fast(doublets)
    assert found.fast_ratio == 0.92 and order[index] == 0.92
    assert found.slow_s == pytest.approx(1e-6 * (index + 1))


# slices' shares of K_VCO

def test_shares_from_a_known_log():
    shares = oscillator.read_shares((CASES / "shares.log").read_text())
    assert shares[0] == pytest.approx(12e6, rel=2e-3)
    assert shares[1] == pytest.approx(48e6, rel=1e-3)
    assert shares[2] == pytest.approx(70e6, rel=1e-3)
    assert oscillator.read_shares((CASES / "shares_reordered.log").read_text()) == shares


def test_a_share_within_its_reading_of_zero_is_zero():
    shares = oscillator.read_shares((CASES / "shares_zero.log").read_text())
    assert shares[0] == 0.0
    assert shares[2] == pytest.approx(70e6, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("shares_swapped.log", "slice 1: the oscillator ran"),
    ("shares_garbled.log", "garbled"),
    ("shares_missing.log", "no share run 0"),
    ("shares_stopped.log", "did not start"),
])
def test_bad_share_log_fails(case, message):
    with pytest.raises(SystemExit, match=message):
        oscillator.read_shares((CASES / case).read_text())


def test_share_deck_lifts_each_slice_alone():
    initial = {"vb_osc": "0.68", **{f"xvco.var{index}_{side}": f"0.{index + 4}" for index in range(3) for side in "pn"}}
    text = oscillator.share_deck("h.spice", "n.spice", 1.8, 7, 0.93, initial)
    assert "v(xvco.var1_n)={0.5+lift1}" in text and "v(vb_osc)=0.68 " in text
    assert ".param control=0.9300 bit0=1.8 bit1=1.8 bit2=1.8 bit3=0" in text
    runs = text.split(".control")[1].split('echo "share')[:-1]
    assert len(runs) == 4
    lifts = [[line.split()[-1] for line in run.splitlines() if line.startswith("alterparam lift")] for run in runs]
    assert lifts[0] == [] and "reset" not in runs[0]
    for index in range(3):
        assert lifts[index + 1] == [str(oscillator.SHARE_LIFT_V) if slot == index else "0" for slot in range(3)]
    with pytest.raises(SystemExit, match="no starting voltage for xvco.var0_n"):
        oscillator.share_deck("h.spice", "n.spice", 1.8, 7, 0.93, {"xvco.var0_p": "0.4"})


def test_swing_is_read_from_its_point():
    log = "point 7 0.9000 3.99966E+09 2.7915 -0.00841552 0.674436\npoint 8 0.9000 3.96483E+09 2.77536 -0.008 0.674\n"
    assert oscillator.read_swing(log, 8, 0.9) == pytest.approx(2.77536)
    with pytest.raises(SystemExit, match="no swing for band 9"):
        oscillator.read_swing(log, 9, 0.9)
    with pytest.raises(SystemExit, match="garbled"):
        oscillator.read_swing("point 7 0.9000 3.99966E+09 2.79x -0.0084 0.67\n", 7, 0.9)


# filter and varactors by .ac

def write_filter_table(folder, values, responses, drop=None):
    columns = dict(zip(("y", "c1", "ctrl", "well"), filter_response(values, FREQUENCIES)))
    columns.update({f"var{index}": response for index, response in responses.items()})
    names = [name for name in loop_blocks.FILTER_VECTORS if name != drop]
    rows = [" ".join(["frequency", *names])]
    for point, frequency in enumerate(FREQUENCIES):
        parts = {f"{name}_{part}": getattr(complex(columns[name][point]), {"re": "real", "im": "imag"}[part])
                 for name in columns for part in ("re", "im")}
        rows.append(" ".join([f"{frequency:.10e}", *(f"{parts[name]:.10e}" for name in names)]))
    (folder / "filter0.txt").write_text("\n".join(rows) + "\n")


def test_filter_table_is_fitted_and_its_slices_read(tmp_path):
    slices = {0: doublet_response(0.97, 1.6e-6), 1: doublet_response(0.92, 1.4e-6), 2: doublet_response(0.95, 1.2e-6)}
    write_filter_table(tmp_path, DRAWN, slices)
    found, miss = loop_blocks.read_filter(tmp_path, 0, loop_blocks.FILTER_GUESS)
    assert miss < 1e-6
    assert found.r4 == pytest.approx(DRAWN.r4, rel=1e-4) and found.c4 == pytest.approx(DRAWN.c4, rel=1e-4)
    frequency, responses = loop_blocks.read_varactors(tmp_path, 0)
    assert np.allclose(frequency, FREQUENCIES)
    for index in range(3):
        assert np.allclose(responses[index], slices[index], rtol=1e-9)


def test_filter_table_without_the_wells_probe_fails(tmp_path):
    write_filter_table(tmp_path, DRAWN, {index: doublet_response(0.95, 1e-6) for index in range(3)}, drop="well_im")
    with pytest.raises(SystemExit, match="well_im"):
        loop_blocks.read_filter(tmp_path, 0, loop_blocks.FILTER_GUESS)


# pd_wide thresholds

def test_pd_wide_thresholds_from_a_known_bisection():
    window = loop_blocks.read_wide((CASES / "pd_wide.log").read_text(), 1.8)
    # late: narrow at 450.4 ps, wide at 460.4 ps; early: narrow at 370.4 ps, wide at 380.4 ps
    assert window.late_s == pytest.approx(455.4e-12, abs=1e-15)
    assert window.early_s == pytest.approx(375.4e-12, abs=1e-15)


@pytest.mark.parametrize("case, message", [
    ("pd_wide_swapped.log", "other sign"),
    ("pd_wide_garbled.log", "garbled"),
    ("pd_wide_missing.log", "5 pd_wide runs with fb early"),
    ("pd_wide_unordered.log", "read wide at 440.4 ps and narrow at 450.4 ps"),
])
def test_bad_pd_wide_log_fails(case, message):
    with pytest.raises(SystemExit, match=message):
        loop_blocks.read_wide((CASES / case).read_text(), 1.8)


def test_pd_wide_all_one_way_fails():
    text = (CASES / "pd_wide.log").read_text().replace("4.67000E-9", "1.80000E+0")
    with pytest.raises(SystemExit, match="outside 100 to 740 ps"):
        loop_blocks.read_wide(text, 1.8)
    text = (CASES / "pd_wide.log").read_text().replace("4.67000E-9", "9.00000E-1")
    with pytest.raises(SystemExit, match="between its rails"):
        loop_blocks.read_wide(text, 1.8)


def test_wide_deck_bisects_each_sign():
    text = loop_blocks.wide_deck("h.spice", "n.spice", 1.8)
    assert text.count(f"while step lt {loop_blocks.WIDE_STEPS}") == 2
    assert "+ (1)*probe" in text and "+ (-1)*probe" in text
    assert 'echo "wide late $&error $&level"' in text and 'echo "wide early $&error $&level"' in text


@pytest.mark.parametrize("late, early", [(450e-12, 380e-12), (380e-12, 450e-12)])
def test_dead_pump_offset_spans_the_whole_window(late, early):
    # (late + early) N f_ref^2 / (2 (64 + 1024)): 830 ps at 121.875 MHz
    expected = 830e-12 * 32 * 121.875e6**2 / 2176
    assert loop_model.dead_pump_offset_hz(model.WideWindow(late, early), 121.875e6) == pytest.approx(expected, rel=1e-12)
    # the earlier typed-in window at tt, 625 ps either way, gave the datasheet's 0.27 MHz
    assert loop_model.dead_pump_offset_hz(model.WideWindow(625e-12, 625e-12), 121.875e6) == pytest.approx(0.273e6, rel=2e-3)


# dividers' delay

def divider_edges(links, stop=16e-9):
    """Rising edges of a 4 GHz source, quad_gen's divider and buffer, and tspc_div16's stages, each link late by its delay."""
    source = np.arange(0.0, stop, 250e-12) + 3e-12
    chain = [source]
    divided = source[::2] + links[0]
    chain.append(divided)
    chain.append(divided + links[1])
    for link in links[2:5]:
        chain.append(chain[-1][1::2] + link)
    chain.append(chain[-1][1::2] + links[5])
    return chain


@pytest.mark.parametrize("links", [(30e-12, 100e-12, 80e-12, 90e-12, 110e-12, 230e-12),
                                   (60e-12, 200e-12, 160e-12, 180e-12, 220e-12, 460e-12)])
def test_divider_delay_is_the_sum_of_its_links(links):
    total, found = chain_delay(divider_edges(links), 2e-9)
    assert total == pytest.approx(sum(links), abs=1e-15)
    assert found == pytest.approx(list(links), abs=1e-15)


def test_divider_link_over_half_its_period_fails():
    # quad_gen's buffer at 260 ps, over half the divided clock's 500 ps period
    with pytest.raises(ValueError, match="link 1 to 2"):
        chain_delay(divider_edges((30e-12, 260e-12, 80e-12, 90e-12, 110e-12, 230e-12)), 2e-9)


@pytest.mark.parametrize("edges, message", [
    ([np.array([1e-9, 2e-9])], "at least two nodes"),
    ([np.arange(0, 5e-9, 250e-12), np.array([])], "no rising edge"),
    ([np.arange(0, 5e-9, 250e-12), np.array([3e-9, 2e-9])], "must increase"),
    ([np.arange(0, 5e-9, 250e-12), np.array([np.nan])], "finite"),
    ([np.arange(0, 5e-9, 250e-12), np.array([1.1e-9])], "before 2.000 ns"),
])
def test_garbled_divider_edges_fail(edges, message):
    with pytest.raises(ValueError, match=message):
        chain_delay(edges, 2e-9)


def test_divider_table_without_fb_fails(tmp_path):
    (tmp_path / "divider.txt").write_text("time source divided\n0 0 0\n1e-12 0.1 0.1\n")
    with pytest.raises(SystemExit, match="divider.txt"):
        loop_blocks.read_divider_delay(tmp_path, 1.8)


# sampled linear loop

def test_loop_delay_and_sampled_gain():
    assert model.loop_delay(125e6, 0.6e-9) == pytest.approx(4.6e-9)
    with pytest.raises(ValueError, match="divider delay"):
        model.loop_delay(125e6, -1e-12)
    parameters = model.LoopParameters(filter=DRAWN, pump=model.Pump([(0.45, 3e-4), (0.9, 3e-4), (1.35, 3e-4)],
                                                                     [(0.45, 3e-4), (0.9, 3e-4), (1.35, 3e-4)]),
                                      bands=model.BandTable({7: [(0.45, 3.955e9), (0.9, 4.0e9), (1.35, 4.045e9)]}),
                                      reset_delay_s=300e-12, vdd=1.8, doublet=model.Doublet(0.93, 1.4e-6),
                                      window=model.WideWindow(500e-12, 500e-12))
    s = 2j * np.pi * np.logspace(4, 9, 11)
    plain = model.open_loop(parameters, 7, 0.9)(s)
    assert np.allclose(model.open_loop(parameters, 7, 0.9, 4.6e-9)(s), plain * np.exp(-s * 4.6e-9), rtol=1e-12)
    flat = model.open_loop(parameters.__class__(**{**parameters.__dict__, "doublet": None}), 7, 0.9)(s)
    assert np.allclose(plain / flat, (1 + s * 0.93 * 1.4e-6) / (1 + s * 1.4e-6), rtol=1e-12)
    # G = Icp Z K / (s N): 300 uA, 100 MHz/V, N = 32
    transfer = model.LoopFilter(DRAWN).well_transimpedance(s)
    assert np.allclose(flat, 300e-6 * transfer * 100e6 / s / 32, rtol=1e-9)


def test_first_order_loop_with_delay_peaks_as_its_closed_form():
    # G = wc e^(-s T)/s: |H|^2 = wc^2 / (w^2 - 2 w wc sin(w T) + wc^2)
    crossover, delay = 2 * np.pi * 3e6, 40e-9
    gain = lambda s: crossover * np.exp(-s * delay) / s
    w = 2 * np.pi * np.logspace(5, 9, 400001)
    expected = 10 * np.log10(np.max(crossover**2 / (w**2 - 2 * w * crossover * np.sin(w * delay) + crossover**2)))
    assert model.peaking_db(gain) == pytest.approx(expected, abs=1e-3)
    assert expected > 1.0


@pytest.mark.parametrize("points, vctrl, index", [
    ([(7, 0.93), (3, 0.85), (10, 1.01)], 0.86, 1),
    ([(10, 1.01), (3, 0.85), (7, 0.93)], 0.45, 1),
    ([(7, 0.9), (3, 1.0)], 0.95, 0),
])
def test_nearest_point_in_vctrl(points, vctrl, index):
    assert loop_model.nearest(points, vctrl) == index
