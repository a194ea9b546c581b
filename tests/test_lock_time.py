from pathlib import Path

import pytest

from benches import loop_model as bench
from model.cosim import read_plant

ROOT = Path(__file__).resolve().parent.parent
PLANTS = ROOT / "tests" / "cases" / "plants"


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


# vdd/2 frequencies falling 40 MHz a code from 4.30 GHz: band 10 sits at 3.90 GHz and band 5 at 4.10 GHz
STAIRS = {band: 4.30e9 - 40e6 * band for band in range(16)}


def test_used_bands_reach_one_step_beyond_the_range():
    # 3.90 to 4.10 GHz widened by the 40 MHz step: 3.86 to 4.14 GHz holds bands 4 to 11
    assert bench.used_bands(STAIRS, (121.875e6, 128.125e6)) == list(range(4, 12))
    # the same ends given the other way round
    assert bench.used_bands(STAIRS, (128.125e6, 121.875e6)) == list(range(4, 12))


def test_used_bands_take_the_largest_step():
    # one step of 80 MHz between bands 0 and 1 widens the reach to 80 MHz: 3.82 to 4.18 GHz
    uneven = dict(STAIRS)
    uneven[0] = STAIRS[1] + 80e6
    assert bench.used_bands(uneven, (121.875e6, 128.125e6)) == list(range(3, 13))


@pytest.mark.parametrize("table", [
    {band: STAIRS[band] for band in range(15)},
    {**STAIRS, 3: float("nan")},
    {**STAIRS, 7: STAIRS[6] + 1e6},
])
def test_used_bands_refuse_a_missing_garbled_or_rising_table(table):
    with pytest.raises(ValueError):
        bench.used_bands(table, (121.875e6, 128.125e6))
