import re

import pytest

from pllbench import oscillator

VCO = """.subckt vco vdd vss d_p d_n g_p g_n vctrl band0 band1 band2 band3
xladder0 vdd tap2 vss r
xladder1 tap2 tap1 vss r
xladder2 tap1 tap0 vss r
""" + "".join(f"xrv{index}{side} var{index}_{side} tap{index} vss r\n" for index in range(3) for side in "pn") + ".ends\n"
BIAS = ".subckt bias vdd vss en vb_osc nb_cml nb_buf nb_cp\nxfilterr replica vb_osc vss r\n.ends\n"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(VCO + BIAS)
    return path


def test_fixture_holds_every_tap_and_feed(netlist):
    text = oscillator.fixture_lines(netlist)
    held = set(re.findall(r"(?m)^bfixture_\S+ (\S+) ", text))
    assert held == {"vb_osc", *(f"xvco.tap{index}" for index in range(3)),
                    *(f"xvco.var{index}_{side}" for index in range(3) for side in "pn")}
    # taps by 100 ohm, feeds by 2 kohm, each to its own 10 nF store
    assert re.search(r"bfixture_tap1 xvco.tap1 fixture_tap1 i=\(v\(xvco.tap1\)-v\(fixture_tap1\)\)\*0.01\*", text)
    assert re.search(r"bfixture_var2_n xvco.var2_n fixture_var2_n i=\(v\(xvco.var2_n\)-v\(fixture_var2_n\)\)\*0.0005\*", text)
    assert len(re.findall(r"(?m)^cfixture_\S+ fixture_\S+ 0 1e-08$", text)) == 9


def test_fixture_releases_by_twelve_decades_and_bias_to_three_kohm(netlist):
    text = oscillator.fixture_lines(netlist)
    factors = sorted({float(value) for value in re.findall(r"\*exp\(-(\S+)\*v\(fixture_release\)\)", text)})
    # vb_osc's hold falls from 100 ohm to 3 kohm, the others by 12 decades
    assert factors == pytest.approx([2.302585 * 1.477121, 12 * 2.302585], rel=1e-4)
    release = re.search(r"(?m)^vfixture_release fixture_release 0 pwl\(0 0 (\S+) 0 (\S+) 1\)$", text)
    assert float(release[1]) == pytest.approx(oscillator.FIXTURE_HOLD_S)
    assert float(release[2]) - float(release[1]) == pytest.approx(oscillator.FIXTURE_RELEASE_S)
    assert oscillator.FIXTURE_HOLD_S + oscillator.FIXTURE_RELEASE_S <= oscillator.FIXTURE_READ_S


@pytest.mark.parametrize("cut", ["xrv1n var1_n tap1 vss r\n", "xladder2 tap1 tap0 vss r\n", "xfilterr replica vb_osc vss r\n"])
def test_fixture_with_a_node_missing_fails(tmp_path, cut):
    path = tmp_path / "cells.spice"
    text = (VCO + BIAS).replace(cut, "")
    if "tap0" in cut:
        text = text.replace("tap0", "foot")
    path.write_text(text)
    with pytest.raises(SystemExit, match="settling fixture"):
        oscillator.fixture_lines(path)


def test_settled_deck_reads_after_the_release(netlist):
    text = oscillator.frequency_deck("header.spice", netlist, 1.8, [(3, 0.9)], settle=True, cycles=8)
    assert "bfixture_bias vb_osc fixture_replica" in text and ".ic" not in text
    assert f"td={oscillator.FIXTURE_READ_S:g}" in text and "rise=9 " in text
    assert "let freq = 8/(tb-ta)" in text
    stop = float(re.search(r"tran \S+ (\S+) 0", text)[1])
    assert stop == pytest.approx(oscillator.FIXTURE_READ_S + 9.5 / oscillator.LOWEST_HZ, rel=1e-3)


def test_deck_without_fixture_is_unchanged(netlist):
    text = oscillator.frequency_deck("header.spice", netlist, 1.8, [(3, 0.9)], initial={"vb_osc": "0.68"})
    assert "bfixture" not in text and ".ic v(vb_osc)=0.68" in text
    assert f"td={oscillator.SETTLE_S:g}" in text and f"rise={oscillator.CYCLES + 1} " in text


def test_fixture_and_initial_conditions_together_fail(netlist):
    with pytest.raises(SystemExit, match="not both"):
        oscillator.frequency_deck("header.spice", netlist, 1.8, [(3, 0.9)], initial={"vb_osc": "0.68"}, settle=True)
