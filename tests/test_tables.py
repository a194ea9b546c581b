import math
from pathlib import Path

import pytest

from sizing import tables

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def hand_made(monkeypatch):
    monkeypatch.setenv("PLL_TABLES", str(CASES / "tables"))


def test_tabulated_point(hand_made):
    point = tables.load("nfet_01v8", 0.5).at_gmid(15)
    assert point["vgs"] == pytest.approx(0.5)
    assert point["id_per_um"] == pytest.approx(1e-6)
    assert point["gm_per_um"] == pytest.approx(1.5e-5)
    assert point["gds_per_um"] == pytest.approx(1e-7)
    assert point["cgg_per_um"] == pytest.approx(1.1e-15)
    assert point["ft_hz"] == pytest.approx(1.5e-5 / (2 * math.pi * 1.1e-15))


def test_interpolation_between_rows(hand_made):
    point = tables.load("nfet_01v8", 0.5).at_gmid(12.5)
    assert point["vgs"] == pytest.approx(0.55)
    assert point["id_per_um"] == pytest.approx(math.sqrt(1e-6 * 1e-5))
    assert point["gm_per_um"] == pytest.approx(5.75e-5)
    assert point["cgg_per_um"] == pytest.approx(1.15e-15)
    assert point["ft_hz"] == pytest.approx(5.75e-5 / (2 * math.pi * 1.15e-15))


def test_interpolation_between_vds(hand_made):
    table = tables.load("nfet_01v8", 0.5)
    assert table.at_gmid(15, vds=0.6)["id_per_um"] == pytest.approx(0.5e-6)
    assert table.at_gmid(15, vds=0.75)["id_per_um"] == pytest.approx(0.75e-6)
    with pytest.raises(ValueError, match="vds"):
        table.at_gmid(15, vds=1.2)


def test_width_scales_with_current(hand_made):
    assert tables.width_for("nfet_01v8", 0.5, 10e-6, 15) == pytest.approx(10.0)
    assert tables.width_for("nfet_01v8", 0.5, 20e-6, 15) == pytest.approx(20.0)
    assert tables.width_for("nfet_01v8", 0.5, 20e-6, 15, vds=0.6) == pytest.approx(40.0)


def test_gmid_out_of_range(hand_made):
    table = tables.load("nfet_01v8", 0.5)
    assert table.at_gmid(20)["vgs"] == pytest.approx(0.4)
    assert table.at_gmid(5)["vgs"] == pytest.approx(0.7)
    for gmid in (4.9, 20.1, 30):
        with pytest.raises(ValueError, match="outside"):
            table.at_gmid(gmid)


def test_unknown_device_or_length(hand_made):
    with pytest.raises(ValueError, match="unknown device"):
        tables.load("nfet_03v3", 0.5)
    with pytest.raises(ValueError, match="no table for l"):
        tables.load("nfet_01v8", 0.35)


def test_missing_table(hand_made):
    with pytest.raises(ValueError, match="cannot read table"):
        tables.load("pfet_01v8", 0.5)


def test_missing_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PLL_TABLES", str(tmp_path / "absent"))
    with pytest.raises(ValueError, match="cannot read table"):
        tables.load("nfet_01v8", 0.5)
    with pytest.raises(ValueError, match="cannot read table"):
        tables.inverter_delay_ps(1, 2, 10)


def test_garbled_table(monkeypatch):
    monkeypatch.setenv("PLL_TABLES", str(CASES / "garbled"))
    with pytest.raises(ValueError, match="line 4: not a number"):
        tables.load("nfet_01v8", 0.5)


def test_short_row_and_header(monkeypatch, tmp_path):
    monkeypatch.setenv("PLL_TABLES", str(tmp_path))
    path = tmp_path / "nfet_01v8_l0p50.csv"
    path.write_text("vds,vgs,id_per_um,gm_per_um,gds_per_um,cgg_per_um\n0.9,0.5,1e-6,1e-5\n")
    with pytest.raises(ValueError, match="4 fields"):
        tables.load("nfet_01v8", 0.5)
    path.write_text("vds,vgs,id,gm,gds,cgg\n0.9,0.5,1e-6,1e-5,1e-7,1e-15\n")
    with pytest.raises(ValueError, match="header"):
        tables.load("nfet_01v8", 0.5)
    path.write_text("")
    with pytest.raises(ValueError, match="header"):
        tables.load("nfet_01v8", 0.5)


def test_inverter_delay(hand_made):
    assert tables.inverter_delay_ps(1, 2, 10) == pytest.approx(23)
    assert tables.inverter_delay_ps(2, 4, 20) == pytest.approx(36)
    assert tables.inverter_delay_ps(1.5, 3, 15) == pytest.approx(29.5)
    with pytest.raises(ValueError, match="load_ff"):
        tables.inverter_delay_ps(1.5, 3, 25)
    with pytest.raises(ValueError, match="wn_um"):
        tables.inverter_delay_ps(0.5, 3, 15)


def test_default_folder(monkeypatch):
    monkeypatch.delenv("PLL_TABLES", raising=False)
    assert tables.folder() == Path(__file__).resolve().parent.parent / "build" / "tables"
