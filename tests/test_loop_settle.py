from pathlib import Path

from benches import loop as bench

ROOT = Path(__file__).resolve().parent.parent


def setup(netlist, offset=0.0):
    preset = bench.Preset(band=7, vctrl=0.9, bias_offset=offset)
    return bench.Setup("tt", Path("."), Path("header.spice"), netlist, 1.8, 0.6, preset, 125e6, {})


def blocks(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "blocks/vco.spice").read_text() + (ROOT / "blocks/bias.spice").read_text())
    return path


def test_every_slow_node_is_held(tmp_path):
    lines = bench.settle_fixture(setup(blocks(tmp_path)))
    switches = {line.split()[1]: line.split()[-1] for line in lines if line.startswith("ssettle_")}
    assert switches == {"xpll.vb_osc": "settle_quiet", **{f"xpll.xvco.tap{index}": "settle_quiet" for index in range(3)},
                        **{f"xpll.xvco.var{index}_{side}": "settle_swing" for index in range(3) for side in "pn"}}
    # one store for each tap and feed, and the follower for vb_osc
    assert sum(line.startswith("csettle_") for line in lines) == 9
    assert any(line.startswith("esettle_bias settle_bias_follow 0 xpll.xbias.replica 0 1") for line in lines)


def test_vb_osc_is_held_at_the_offset(tmp_path):
    lines = bench.settle_fixture(setup(blocks(tmp_path), 0.0061))
    assert "vsettle_bias_offset settle_bias_store settle_bias_follow 0.006100" in lines
    lines = bench.settle_fixture(setup(blocks(tmp_path), -0.002))
    assert "vsettle_bias_offset settle_bias_store settle_bias_follow -0.002000" in lines


def test_switches_open_at_the_hold_time(tmp_path):
    control = [line for line in bench.settle_fixture(setup(blocks(tmp_path))) if line.startswith("vsettle settle")]
    assert control == [f"vsettle settle 0 pulse({{vdd}} 0 {bench.SETTLE_HOLD_S:g} 100p 100p 1 2)"]
    assert bench.SETTLE_HOLD_S < bench.SETTLE_S


def test_behavioural_blocks_get_no_fixture():
    netlist = ROOT / "benches/behavioural/vco.spice"
    assert bench.settle_fixture(setup(netlist)) == []
