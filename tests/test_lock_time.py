import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.cosim import read_plant  # noqa: E402

PLANTS = ROOT / "tests" / "cases" / "plants"


def load_bench():
    specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(bench)
    return bench


bench = load_bench()


def run(reference_mhz, lock_time_us, **changes):
    result = {"reference_hz": reference_mhz * 1e6, "band": 8, "cal_fail": 0, "lol": 0, "lock_us": lock_time_us - 0.5,
              "settled_us": lock_time_us, "lock_time_us": lock_time_us, "vctrl": 0.9}
    result.update(changes)
    return result


def test_references_are_the_range_ends_and_inside_one_band_step():
    parameters, _ = read_plant(PLANTS / "typical.toml")
    references = bench.lock_references(parameters.bands, 1.8)
    assert references[:2] == [121.875e6, 128.125e6]
    # code 8 at 4.012 and code 9 at 3.974 GHz hold 4.0 GHz; four positions at 1/8, 3/8, 5/8, 7/8 of the step
    inside = [reference * 32 / 1e9 for reference in references[2:]]
    assert inside == pytest.approx([3.97875, 3.98825, 3.99775, 4.00725], abs=1e-9)


def test_no_band_step_at_the_centre_fails():
    parameters, _ = read_plant(PLANTS / "out_of_range.toml")
    with pytest.raises(ValueError, match="no band step"):
        bench.lock_references(parameters.bands, 1.8)


def test_worst_lock_is_the_slowest_in_either_order():
    slow, quick = run(121.875, 26.4), run(128.125, 21.2)
    assert bench.worst_lock([slow, quick]) == (26.4, 121.875e6)
    assert bench.worst_lock([quick, slow]) == (26.4, 121.875e6)


@pytest.mark.parametrize("bad, message", [
    (run(125.0, 0, error="no lock within 60 us"), "no lock"),
    (run(125.0, 22.0, cal_fail=1), "cal_fail 1"),
    (run(125.0, 22.0, lol=1), "lol 1"),
])
def test_a_run_that_did_not_lock_cleanly_fails(bad, message):
    with pytest.raises(ValueError, match=message):
        bench.worst_lock([run(121.875, 22.0), bad])


def test_no_runs_fail():
    with pytest.raises(ValueError, match="no lock runs"):
        bench.worst_lock([])
