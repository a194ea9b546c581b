import re
from pathlib import Path

from benches import loop as bench

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "tests" / "cases" / "loop_pins" / "blocks.spice"


def test_loop_deck_runs_trap_on_klu(tmp_path):
    setup = bench.Setup("tt", tmp_path, tmp_path / "header.spice", BLOCKS, 1.8, 0.6, bench.Preset(band=7, vctrl=0.9), 125e6, {})
    options = re.findall(r"(?m)^\.options\b.*$", bench.deck(setup))
    assert options == [".options method=trap klu pivrel=1"]
