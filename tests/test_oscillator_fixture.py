import re

import pytest

from pllbench import oscillator

VCO = """.subckt vco vdd vss d_p d_n g_p g_n vctrl band0 band1 band2 band3
xladder0 vdd tap2 vss r
xladder1 tap2 tap1 vss r
xladder2 tap1 tap0 vss r
""" + "".join(f"xrv{index}{side} var{index}_{side} tap{index} vss r\n" for index in range(3) for side in "pn") + \
    "xrwell vctrl vwell vss r\n.ends\n"
BIAS = ".subckt bias vdd vss en vb_osc nb_cml nb_buf nb_cp\nxfilterr replica vb_osc vss r\n.ends\n"
QUAD = """.subckt quad_gen vdd vss in_p in_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk bias_en
xbias_p reference clk_p vss r
xbias_n reference clk_n vss r
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(VCO + BIAS + QUAD)
    return path


def conductances(text):
    """Held node, its target and its full conductance of every hold and injection in a fixture."""
    found = {}
    for node, expression in re.findall(r"(?m)^bfixture_\S+ (\S+) \S+ i=(.*)$", text):
        injected = re.match(r"\(v\(fixture_(\S+?)_second\)-v\((\S+?)\)\)\*([0-9.e-]+)\*0\.5\*\(1-cos", expression)
        direct = re.match(r"\(v\((\S+?)\)-v\((\S+?)\)\)\*\(?([0-9.e-]+)\*0\.5\*\(1-cos", expression)
        biased = re.match(r"\(v\(vb_osc\)-v\(fixture_replica\)\)\*\(([0-9.e-]+)\*v\(fixture_engage\)\+([0-9.e-]+)\*0\.5", expression)
        if biased:
            found[node] = ("replica", float(biased[1]), float(biased[1]) + float(biased[2]))
        elif injected:
            found[node] = (f"mode of {injected[1]}", injected[2], float(injected[3]))
        elif direct:
            assert direct[1] == node
            found[node] = (direct[2], float(direct[3]))
    return found


def test_fixture_holds_every_slow_node(netlist):
    times = oscillator.chain_times(1, 3.45e9)
    found = conductances(oscillator.fixture_lines(netlist, times))
    for index in range(3):
        assert found[f"xvco.tap{index}"] == ("fixture_xvco_tap{}".format(index), pytest.approx(0.01))
        for side in "pn":
            assert found[f"xvco.var{index}_{side}"] == (f"mode of xvco_var{index}", f"xvco.tap{index}", pytest.approx(10e-3))
    for side in "pn":
        assert found[f"xquad.clk_{side}"] == ("mode of xquad_clk", "xquad.reference", pytest.approx(0.7e-3))
    assert found["xquad.reference"] == ("fixture_xquad_reference", pytest.approx(0.01))
    assert found["vctrl"] == ("vcp", pytest.approx(0.1))
    assert found["xvco.vwell"] == ("vcp", pytest.approx(0.1))
    # vb_osc from 100 ohm while held to 3 kohm after
    assert found["vb_osc"] == ("replica", pytest.approx(1 / 3e3), pytest.approx(1 / 100))
    assert len(found) == 15


def test_fixture_filters_each_mode_by_two_poles(netlist):
    text = oscillator.fixture_lines(netlist, oscillator.chain_times(1, 3.45e9))
    assert "bfixture_xvco_var1_mode fixture_xvco_var1_mode 0 v=(v(xvco.var1_p)+v(xvco.var1_n))/2" in text
    for stage in ("first", "second"):
        assert re.search(rf"(?m)^rfixture_xquad_clk_{stage} \S+ fixture_xquad_clk_{stage} 100$", text)
        assert re.search(rf"(?m)^cfixture_xquad_clk_{stage} fixture_xquad_clk_{stage} 0 1e-12$", text)


def test_holds_close_after_the_operating_point_and_open_before_each_read(netlist):
    times = oscillator.chain_times(2, 4e9)
    text = oscillator.fixture_lines(netlist, times)
    values = [float(value) for value in re.search(r"vfixture_hold fixture_hold 0 pwl\(([^)]*)\)", text)[1].split()]
    pairs = list(zip(values[::2], values[1::2]))
    (_, release0, read0, end0), (start1, release1, read1, _) = times
    expected = [(0, 0), (20e-12, 1), (release0, 1), (read0, 0), (start1, 0), (start1 + 20e-12, 1), (release1, 1),
                (read1, 0)]
    assert len(pairs) == len(expected)
    for pair, want in zip(pairs, expected):
        assert pair == pytest.approx(want, abs=1e-13)
    assert start1 == pytest.approx(end0)
    # 0 V on the control opens every hold, so that source stepping keeps them open
    assert "0.5*(1-cos(pi*min(max(v(fixture_hold),0),1)))" in text
    assert "*v(fixture_engage)+" in text and "vfixture_engage fixture_engage 0 pwl(0 0 2e-11 1)" in text


def test_chain_times_known():
    first, second = oscillator.chain_times(2, 3.5e9, cycles=6)
    assert first == pytest.approx((0, 2.5e-9, 3.3e-9, 3.3e-9 + 2e-9 + 50e-12))
    assert second[0] == pytest.approx(first[3])
    assert second[1] - second[0] == pytest.approx(1.0e-9)
    assert second[3] - second[2] == pytest.approx(7 / 3.5e9 + 50e-12)


@pytest.mark.parametrize("cut", ["xrv1n var1_n tap1 vss r\n", "xbias_p reference clk_p vss r\n",
                                 "xfilterr replica vb_osc vss r\n", "xrwell vctrl vwell vss r\n"])
def test_fixture_with_a_node_missing_fails(tmp_path, cut):
    path = tmp_path / "cells.spice"
    path.write_text((VCO + BIAS + QUAD).replace(cut, ""))
    with pytest.raises(SystemExit, match="settling fixture"):
        oscillator.fixture_lines(path, oscillator.chain_times(1, 3.45e9))


def test_chain_deck_steps_and_reads_each_point(netlist):
    text = oscillator.chain_deck("header.spice", netlist, 1.8, [(2, [0.45, 0.9, 1.35]), (9, [0.675])], 3.6e9, cycles=6)
    times = oscillator.chain_times(3, 3.6e9, cycles=6, step_s=1.5e-9)
    steps = re.search(r"(?m)^vcontrol vcp 0 pwl\(([^)]*)\)$", text)[1].split()
    assert steps[:2] == ["0", "{level0}"] and steps[-1] == "{level2}"
    assert float(steps[2]) == pytest.approx(times[1][0], rel=1e-4)
    stops = [float(value) for value in re.findall(r"(?m)^tran \S+ (\S+) 0 ", text)]
    assert stops == pytest.approx([times[2][3], times[0][3]], rel=1e-4)
    # the one-point run holds its level through the steps it does not read
    second = text.split("destroy all")[1]
    assert re.findall(r"alterparam level\d = (\S+)", second) == ["0.6750"] * 3
    assert "alterparam bit0 = 1.8" in second and "alterparam bit3 = 1.8" in second
    assert re.findall(r'echo "chain (\d+) (\S+) ', text) == [("2", "0.4500"), ("2", "0.9000"), ("2", "1.3500"),
                                                              ("9", "0.6750")]
    assert "meas tran tb1 when vdiff=0 rise=7 td=" in text and "let freq2 = 6/(tb2-ta2)" in text


def test_large_steps_hold_longer(netlist):
    def first_step_hold(levels):
        text = oscillator.chain_deck("header.spice", netlist, 1.8, [(2, levels)], 3.6e9)
        values = [float(value) for value in re.search(r"fixture_hold 0 pwl\(([^)]*)\)", text)[1].split()][::2]
        return values[6] - values[4]

    assert first_step_hold([0.45, 0.5625, 0.675]) == pytest.approx(1.0e-9)
    assert first_step_hold([0.45, 1.35]) == pytest.approx(1.5e-9)
    assert first_step_hold([1.35, 0.45]) == pytest.approx(1.5e-9)


def test_chain_deck_without_levels_fails(netlist):
    with pytest.raises(SystemExit, match="at least one"):
        oscillator.chain_deck("header.spice", netlist, 1.8, [(2, [])])


def chain_line(band, vctrl, freq, feeds=(0.0001, -0.0002, 0.00005), swing=2.8, ta=3.4e-9, tb=4.9e-9, read=3.3e-9,
               end=5.3e-9):
    return (f"chain {band} {vctrl:.4f} {freq:g} {swing} -0.008 0.0001 {' '.join(map(str, feeds))} "
            f"{ta:g} {tb:g} {read:g} {end:g}")


def test_read_chain_known():
    log = "\n".join(["noise", chain_line(3, 0.45, 4.05e9, (0.0001, -0.0022, 0.0005)),
                     chain_line(3, 1.35, 4.19e9, (0.0031, -0.0012, 0.0005))])
    table = oscillator.read_chain(log, [(3, 0.45), (3, 1.35)])
    assert table[(3, 0.45)] == pytest.approx((4.05e9, 0.008, 0.0001, -0.0022))
    assert table[(3, 1.35)] == pytest.approx((4.19e9, 0.008, 0.0001, 0.0031))


@pytest.mark.parametrize("line, message", [
    (chain_line(3, 0.45, 4.05e9, ta=3.2e-9), "outside its point"),
    (chain_line(3, 0.45, 4.05e9, tb=5.4e-9), "outside its point"),
    (chain_line(3, 0.45, 4.05e9, swing=0.1), "did not start"),
    (chain_line(3, 0.45, 7e9), "outside 2 to 6 GHz"),
    (chain_line(3, 0.45, 4.05e9).replace("-0.008", "$&irail0"), "figure"),
    (chain_line(3, 0.45, 4.05e9) + " 1", "garbled"),
    (chain_line(3, 0.9, 4.05e9), "no frequency"),
    (chain_line(3, 0.45, 4.05e9) + "\n" + chain_line(3, 0.45, 4.06e9), "twice"),
])
def test_read_chain_bad_input_fails(line, message):
    with pytest.raises(SystemExit, match=message):
        oscillator.read_chain(line, [(3, 0.45)])


def test_frequency_deck_keeps_its_start(netlist):
    text = oscillator.frequency_deck("header.spice", netlist, 1.8, [(3, 0.9)], initial={"vb_osc": "0.68"})
    assert "fixture" not in text and ".ic v(vb_osc)=0.68" in text
    assert f"td={oscillator.SETTLE_S:g}" in text and f"rise={oscillator.CYCLES + 1} " in text
