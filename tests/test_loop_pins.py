from pathlib import Path

from benches import loop as bench

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "tests" / "cases" / "loop_pins" / "blocks.spice"


def setup(netlist, band):
    return bench.Setup("tt", Path("."), Path("header.spice"), netlist, 1.8, 0.6, bench.Preset(band=band, vctrl=0.9), 125e6, {})


def test_bank_nodes_sit_at_the_rail_their_bit_sets():
    # band 10 = 1010: bits 1 and 3 on (nodes at vss), bits 0 and 2 off (nodes at vdd)
    pins = dict(bench.pinned_nodes(setup(BLOCKS, 10)))
    assert [pins[f"xpll.xvco.bank{bit}_p"] for bit in range(4)] == ["{vdd}", "0", "{vdd}", "0"]
    assert [pins[f"xpll.xvco.bank{bit}_n"] for bit in range(4)] == ["{vdd}", "0", "{vdd}", "0"]
    # band 5 = 0101, the other way round
    pins = dict(bench.pinned_nodes(setup(BLOCKS, 5)))
    assert [pins[f"xpll.xvco.bank{bit}_p"] for bit in range(4)] == ["0", "{vdd}", "0", "{vdd}"]


def test_divider_outputs_low_and_pfd_cleared():
    pins = dict(bench.pinned_nodes(setup(BLOCKS, 0)))
    assert [pins[f"xpll.xdiv.q{stage}"] for stage in range(1, 5)] == ["0"] * 4
    assert pins["xpll.xpfd.up_setb"] == pins["xpll.xpfd.dn_setb"] == "{vdd}"
    assert len(pins) == 8 + 4 + 2


def test_blocks_without_the_nodes_get_no_pins():
    behavioural = ROOT / "benches" / "behavioural" / "vco.spice"
    assert bench.pinned_nodes(setup(behavioural, 10)) == []
