import re
from pathlib import Path

import pytest

from benches import loop as bench

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "tests" / "cases" / "loop_pins" / "blocks.spice"
PUMP_TEXT = f"pump\n.include h\n.control\nset num_threads=1\n{bench.PUMP_TRAN}\nrusage time\n.endc\n.end\n"


def test_loop_deck_runs_trap_on_klu(tmp_path):
    setup = bench.Setup("tt", tmp_path, tmp_path / "header.spice", BLOCKS, 1.8, 0.6, bench.Preset(band=7, vctrl=0.9), 125e6, {})
    options = re.findall(r"(?m)^\.options\b.*$", bench.deck(setup))
    assert options == [".options method=trap klu"]


def test_pump_deck_takes_klu_once_ahead_of_its_control(monkeypatch):
    monkeypatch.setattr(bench, "pump_and_pfd_deck", lambda *arguments: PUMP_TEXT)
    text = bench.pump_deck("h", "n", 1.8)
    assert text.count(".options klu") == 1
    assert text.index(".options klu") < text.index(".control")
    assert "tran 1p 17n 0 5p" in text and bench.PUMP_TRAN not in text


@pytest.mark.parametrize("broken", [PUMP_TEXT.replace(".control\n", ""), PUMP_TEXT.replace(".end\n", ".control\nquit\n.endc\n.end\n")])
def test_pump_deck_without_one_control_block_fails(monkeypatch, broken):
    monkeypatch.setattr(bench, "pump_and_pfd_deck", lambda *arguments: broken)
    with pytest.raises(bench.LoopError, match="has changed"):
        bench.pump_deck("h", "n", 1.8)
