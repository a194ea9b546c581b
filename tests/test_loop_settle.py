import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from benches import loop as bench

ROOT = Path(__file__).resolve().parent.parent


def setup(netlist):
    preset = bench.Preset(band=7, vctrl=0.9)
    return bench.Setup("tt", Path("."), Path("header.spice"), netlist, 1.8, 0.6, preset, 125e6, {})


def blocks(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "blocks/vco.spice").read_text() + (ROOT / "blocks/bias.spice").read_text())
    return path


def conductance(line, release):
    """Evaluate a hold's conductance from its line at a value of settle_release."""
    found = re.fullmatch(r"bsettle_\w+ (\S+) (\S+) i=\(v\(\1\)-v\(\2\)\)\*(\S+)\*exp\(-(\S+)\*v\(settle_release\w*\)\)", line)
    assert found, line
    return float(found[3]) * math.exp(-float(found[4]) * release)


def holds(lines):
    return {line.split()[1]: line for line in lines if line.startswith("bsettle_") and not line.startswith("bsettle_bias_integrate")}


def test_every_slow_node_is_held(tmp_path):
    lines = bench.settle_fixture(setup(blocks(tmp_path)))
    found = {node: round(1 / conductance(line, 0.0)) for node, line in holds(lines).items()}
    assert found == {"xpll.vb_osc": 100, **{f"xpll.xvco.tap{index}": 100 for index in range(3)},
                     **{f"xpll.xvco.var{index}_{side}": 2000 for index in range(3) for side in "pn"}}
    # one store for each tap and feed, and the follower for vb_osc
    assert sum(line.startswith("csettle_") and line.split()[2] == "0" and "1e-08" in line for line in lines) == 9
    assert "esettle_bias settle_bias_follow 0 xpll.xbias.replica 0 1" in lines


def test_holds_fall_twelve_decades_over_the_release():
    line = bench.hold("tap0", "xpll.xvco.tap0", "settle_tap0", 100)
    assert conductance(line, 0.0) == 1e-2
    assert math.isclose(conductance(line, 1.0), 1e-14, rel_tol=1e-3)
    assert math.isclose(conductance(line, 0.5), 1e-8, rel_tol=1e-3)


def test_taps_and_feeds_go_first_and_vb_osc_stays_held(tmp_path):
    lines = bench.settle_fixture(setup(blocks(tmp_path)))
    ramp = bench.SETTLE_RELEASE_S
    assert [line for line in lines if line.startswith("vsettle_release")] == [
        f"vsettle_release settle_release 0 pwl(0 0 {bench.SETTLE_HOLD_S:g} 0 {bench.SETTLE_HOLD_S + ramp:g} 1)",
        f"vsettle_release_nodes settle_release_nodes 0 pwl(0 0 {bench.NODE_HOLD_S:g} 0 {bench.NODE_HOLD_S + ramp:g} 1)"]
    found = holds(lines)
    released = {node: line.rsplit("v(", 1)[1].rstrip("))") for node, line in found.items()}
    assert released.pop("xpll.vb_osc") == "settle_release"
    assert set(released.values()) == {"settle_release_nodes"}
    assert found["xpll.vb_osc"].split()[2] == "settle_bias_follow"
    # vb_osc falls from 100 ohm to 3 kohm and stays there; the taps and feeds let go
    assert math.isclose(1 / conductance(found["xpll.vb_osc"], 1.0), 3000, rel_tol=1e-3)
    assert 1 / conductance(found["xpll.xvco.tap0"], 1.0) > 1e13
    assert bench.NODE_HOLD_S + ramp < bench.SETTLE_HOLD_S
    assert bench.SETTLE_HOLD_S + ramp < bench.SETTLE_S


def test_behavioural_blocks_get_no_fixture():
    netlist = ROOT / "benches/behavioural/vco.spice"
    assert bench.settle_fixture(setup(netlist)) == []


STAND_IN = """* vb_osc's filter with a known DC error current and the swing's 2f current
.subckt bias_stand_in out
vreplica replica 0 0.68
rreplica replica out 1
.ends
.subckt core
xbias follow bias_stand_in
rfilter follow vb_osc 240k
cfilter vb_osc 0 4p
ierror 0 vb_osc dc {error} sin({error} 2m 8g)
.ends
xpll core
"""


def late_vb_osc(tmp_path, error_a):
    deck = "\n".join(["fixture stand-in", f".param error={error_a:g}", STAND_IN, bench.release(), *bench.bias_hold(),
                      ".options method=trap", ".control", "set num_threads=1", "save v(xpll.vb_osc)",
                      "tran 5p 300n 0 5p", "meas tran late avg v(xpll.vb_osc) from=200n to=300n", ".endc", ".end", ""])
    (tmp_path / "stand_in.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                         env=os.environ | {"HOME": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^late\s*=\s*(\S+)", run.stdout, re.M)
    assert len(found) == 1, run.stdout
    return float(found[0])


@pytest.mark.parametrize("error_a", [30e-9, -50e-9])
def test_vb_osc_sits_on_the_replica_within_the_error_through_the_hold(tmp_path, error_a):
    # 3 kohm parallel with 240 kohm: 2.96 kohm times the error, sign included (0.089 and -0.148 mV); unheld it would
    # be 7.2 and -12 mV, and a hold of half or twice the value moves it by a factor of 2
    assert late_vb_osc(tmp_path, error_a) - 0.68 == pytest.approx(error_a * 2963, abs=0.01e-3)
