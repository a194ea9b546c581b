from pathlib import Path

import pytest

from model.cosim import ControllerPins, read_plant, settling_time
from model.loop import Events

ROOT = Path(__file__).resolve().parent.parent
PLANTS = ROOT / "tests" / "cases" / "plants"
CASES = ROOT / "tests" / "cases" / "cosim"


# plants

def test_every_plant_is_labelled_and_reads():
    files = sorted(PLANTS.glob("*.toml"))
    assert len(files) >= 8
    for path in files:
        assert path.read_text().splitlines()[0] == "# hand-written plant, not a fit of any corner"
        parameters, reference_hz = read_plant(path)
        assert 121.875e6 <= reference_hz <= 128.125e6


def test_typical_plant_bands_and_gain():
    parameters, reference_hz = read_plant(PLANTS / "typical.toml")
    bands = parameters.bands
    assert reference_hz == 125e6
    assert bands.frequency(8, 0.9) == pytest.approx(4.012e9, abs=1e3)
    assert bands.frequency(0, 0.9) == pytest.approx(4.316e9, abs=1e3)
    assert bands.frequency(15, 0.9) == pytest.approx(3.746e9, abs=1e3)
    assert bands.gain(8, 0.9) == pytest.approx(100e6, rel=1e-9)
    assert bands.frequency(8, 1.35) - bands.frequency(8, 0.45) == pytest.approx(90e6, rel=1e-9)
    assert parameters.filter.r1 == pytest.approx(14e3)
    assert parameters.filter.c1 == pytest.approx(36e-12)
    assert parameters.reset_delay_s == pytest.approx(150e-12)


def test_plant_pump_falls_towards_its_rails():
    parameters, _ = read_plant(PLANTS / "typical.toml")
    pump = parameters.pump
    assert pump.up_a(0.9) == pytest.approx(320e-6)
    assert pump.up_a(1.35) == pytest.approx(200e-6)
    assert pump.down_a(0.45) == pytest.approx(200e-6)
    assert pump.up_a(1.8) < 0 < pump.up_a(1.7)


@pytest.mark.parametrize("name, message", [
    ("unlabelled", "first line"),
    ("fifteen_bands", "15 band frequencies"),
    ("garbled", "garbled.toml"),
    ("no_r3", "no r3_kohm"),
    ("unordered", "must fall"),
])
def test_bad_plant_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_plant(CASES / f"{name}.toml")


def test_missing_plant_fails():
    with pytest.raises(OSError):
        read_plant(CASES / "nowhere.toml")


# pins

def span(references, fb_half=(), pd_wide=()):
    events = Events()
    events.reference = list(references)
    events.fb_half = list(fb_half)
    events.pd_wide = list(pd_wide)
    return events


def test_clk_ctrl_is_the_reference_halved():
    pins = ControllerPins()
    pins.push(span([8e-9]), 8e-9)
    pins.push(span([16e-9]), 8e-9)
    pins.push(span([24e-9]), 8e-9)
    changes = pins.pop_until(30e-9)
    assert changes == [(8e-9, "clk_ctrl", 1), (16e-9, "clk_ctrl", 0), (24e-9, "clk_ctrl", 1)]


def test_changes_come_in_time_order_and_only_when_due():
    pins = ControllerPins(delay_s=1e-9)
    pins.push(span([8e-9], fb_half=[(7.5e-9, True)], pd_wide=[(8.2e-9, False)]), 8e-9)
    first = pins.pop_until(8.1e-9)
    assert [pin for _, pin, _ in first] == ["clk_ctrl"]
    rest = pins.pop_until(10e-9)
    assert rest == [(8.2e-9, "pd_wide", 0), (8.5e-9, "fb_half", 1)]
    assert pins.pop_until(1.0) == []


def test_snapped_fb_half_lands_on_a_reference_edge():
    pins = ControllerPins(snap_s=4e-9)
    # a fb_half edge 3.99 ns after the reference edge at 8 ns, so mid-period: half a period more is 16 ns
    pins.push(span([8e-9], fb_half=[(11.99e-9, False)]), 8e-9)
    changes = pins.pop_until(20e-9)
    assert changes[-1][1:] == ("fb_half", 0)
    assert changes[-1][0] == pytest.approx(16e-9, abs=1e-18)
    # an edge late by 0.02 ns still snaps to the same edge, one early by 4.1 ns to the edge before
    pins.push(span([16e-9], fb_half=[(12.02e-9, True), (7.9e-9, False)]), 8e-9)
    times = sorted(time for time, pin, _ in pins.pop_until(20e-9) if pin == "fb_half")
    assert times == pytest.approx([8e-9, 16e-9], abs=1e-18)


def test_snap_without_a_reference_edge_fails():
    pins = ControllerPins(snap_s=4e-9)
    with pytest.raises(ValueError, match="reference"):
        pins.push(span([], fb_half=[(1e-9, True)]), 8e-9)


# settling

def test_settling_time_is_the_last_error_outside_the_limit():
    errors = [(1e-6, 50e-12), (2e-6, -30e-12), (3e-6, 10e-12), (4e-6, -25e-12), (5e-6, 5e-12), (6e-6, -3e-12)]
    assert settling_time(errors, 20e-12) == pytest.approx(4e-6)
    assert settling_time(errors, 40e-12) == pytest.approx(1e-6)
    # the sign of the error does not matter
    flipped = [(time, -error) for time, error in errors]
    assert settling_time(flipped, 20e-12) == pytest.approx(4e-6)


def test_settling_time_about_a_static_error():
    errors = [(1e-6, 60e-12), (2e-6, -6e-12), (3e-6, -30e-12), (4e-6, -22e-12), (5e-6, -28e-12)]
    assert settling_time(errors, 20e-12, centre_s=-25e-12) == pytest.approx(1e-6)
    # about zero the same errors never settle
    with pytest.raises(ValueError, match="never settles"):
        settling_time(errors, 20e-12)
    assert settling_time(errors, 10e-12, centre_s=-25e-12) == pytest.approx(2e-6)


def test_settling_time_before_start_counts_from_start():
    errors = [(1e-6, 50e-12), (2e-6, 1e-12), (3e-6, 1e-12)]
    assert settling_time(errors, 20e-12, start_s=1.5e-6) == pytest.approx(1.5e-6)


def test_unsettled_or_empty_errors_fail():
    with pytest.raises(ValueError, match="never settles"):
        settling_time([(1e-6, 1e-12), (2e-6, 30e-12)], 20e-12)
    with pytest.raises(ValueError, match="no phase"):
        settling_time([], 20e-12)
