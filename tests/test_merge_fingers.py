import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "merge"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_join_with_areas_on_their_own_ends():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    first = next(fields for fields in merged if fields[0] == "X0")
    values = dict(field.split("=") for field in first[6:])
    # X0's drain d and X1's source d: 0.3 + 0.7 on d, 0.6 + 0.5 on s
    assert first[1:5] == ["d", "g", "s", "b"]
    assert float(values["w"]) == pytest.approx(4)
    assert int(values["nf"]) == 2
    assert float(values["ad"]) == pytest.approx(1.0)
    assert float(values["as"]) == pytest.approx(1.1)
    assert float(values["pd"]) == pytest.approx(7.0)
    assert float(values["ps"]) == pytest.approx(7.1)
    assert not any(fields[0] == "X1" for fields in merged)


def test_other_gate_length_and_devices_stay():
    text = merge_fingers.merge((CASES / "fingers.spice").read_text())
    names = [fields[0] for fields in devices(text)]
    assert sorted(names) == ["X0", "X2", "X3", "X4"]
    assert "C0 d b 1.5f" in text


def test_garbled_and_short_lines_fail():
    with pytest.raises(ValueError, match="unread field"):
        merge_fingers.merge(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 junk\n.ends\n")
    with pytest.raises(ValueError, match="without l"):
        merge_fingers.merge(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2\n.ends\n")
    with pytest.raises(ValueError, match="four nodes"):
        merge_fingers.merge(".subckt a d g s\nX0 d g s sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n")
    with pytest.raises(ValueError, match="inside a subcircuit"):
        merge_fingers.merge(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15\n")
