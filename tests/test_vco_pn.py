import math

import numpy as np
import pytest

from benches import vco_pn
from pllbench import phase_noise as bench
from pllmeas import phase_noise as pn

NETLIST = """.subckt other a b
xpair_p a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt vco vdd vss d_p d_n g_p g_n vctrl band0 band1 band2 band3
* cross-coupled pair
xpair_p d_p g_p vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40
xpair_n d_n g_n vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40
xfix_pp d_p vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
.ends
"""


def pair_log(points=bench.BIAS_POINTS, scale=1.0):
    lines = []
    for index in range(points):
        for device in bench.PAIR:
            lines.append(f"pairnoise {device} {index} low {2e-10 * scale:.6g}")
            lines.append(f"pairnoise {device} {index} white {3e-11 * scale:.6g}")
    return "\n".join(lines) + "\n"


def test_pair_lines_come_from_the_vco_cell():
    found = bench.pair_lines(NETLIST)
    assert found["xpair_p"] == "sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40"
    with pytest.raises(SystemExit):
        bench.pair_lines(NETLIST.replace("xpair_n", "xother_n"))
    with pytest.raises(SystemExit):
        bench.pair_lines(NETLIST.replace(".subckt vco ", ".subckt vco_old "))


def test_tank_cell_moves_only_the_pair_drains():
    cell = bench.tank_cell(NETLIST)
    lines = cell.splitlines()
    assert lines[0] == ".subckt vco_tank vdd vss d_p d_n g_p g_n vctrl band0 band1 band2 band3"
    assert "xpair_p pair_drain_p g_p vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40" in lines
    assert "vpairhold_n pair_drain_n vss dc {vosc}" in lines
    assert "xfix_pp d_p vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1" in lines
    assert lines[-1] == ".ends vco_tank"
    with pytest.raises(SystemExit):
        bench.tank_cell(NETLIST.replace(".ends\n", "", 2))


def test_read_pair_squares_the_densities():
    densities = bench.read_pair("noise\n" + pair_log())
    assert densities["xpair_n"]["white"] == pytest.approx(np.full(bench.BIAS_POINTS, 9e-22))
    assert densities["xpair_p"]["low"][3] == pytest.approx(4e-20)


@pytest.mark.parametrize("log", [
    pair_log(bench.BIAS_POINTS - 1),
    pair_log().replace("white 3e-11", "white nan", 1),
    pair_log().replace("white 3e-11", "white", 1),
    pair_log().replace("white 3e-11", "white -3e-11", 1),
    pair_log() + "pairnoise xpair_p 0 low 2e-10\n",
    pair_log().replace("xpair_n 5 low", "xpair_x 5 low"),
    "",
])
def test_read_pair_refuses_garbled_logs(log):
    with pytest.raises(SystemExit):
        bench.read_pair(log)


def test_read_tank():
    assert bench.read_tank("replica 5.1e-05\ntanknoise 1.4e-11\n") == (pytest.approx(1.96e-22), pytest.approx(5.1e-5))
    for log in ("replica 5.1e-05\n", "tanknoise 1.4e-11\n", "replica 5.1e-05\ntanknoise\n",
                "replica 5.1e-05\ntanknoise 1.4e-11\ntanknoise 1.4e-11\n", "replica 0\ntanknoise 1.4e-11\n"):
        with pytest.raises(SystemExit):
            bench.read_tank(log)


def test_read_waves(tmp_path):
    path = tmp_path / "run.dat"
    rows = "\n".join(" ".join(f"{value:.6e}" for value in (k * 1e-12, 0.6, 0.6, 0.7, 0.7, -0.004, 0.6)) for k in range(200))
    path.write_text("time v(d_p) v(d_n) v(g_p) v(g_n) i(vrail) v(vosc)\n" + rows + "\n")
    waves = bench.read_waves(path, "run", 199e-12)
    assert waves["i_rail"][0] == pytest.approx(-0.004)
    with pytest.raises(SystemExit):
        bench.read_waves(path, "run", 300e-12)
    path.write_text("time v(d_p)\n" + rows + "\n")
    with pytest.raises(SystemExit):
        bench.read_waves(path, "run", 199e-12)
    with pytest.raises(SystemExit):
        bench.read_waves(tmp_path / "missing.dat", "run", 199e-12)


def test_effective_sources_use_the_other_half_cycle_for_pair_n():
    theta = 2 * math.pi * np.arange(bench.BIAS_POINTS) / bench.BIAS_POINTS
    isf = pn.isf_from_kicks(theta, np.sin(theta), 1.0, 1.0)
    # pair_p is noisy where sin is positive, pair_n half a cycle later, so both see the positive lobe
    on = np.where(np.sin(theta) > 0, 1e-21, 0.0)
    pair = {"xpair_p": {"white": on, "low": 2 * on}, "xpair_n": {"white": np.roll(on, bench.BIAS_POINTS // 2),
                                                                "low": 2 * np.roll(on, bench.BIAS_POINTS // 2)}}
    sources = bench.effective_sources(isf, theta, pair, 2e-22)
    by_name = {source.name: source for source in sources}
    assert by_name["pair_p"].gamma_dc == pytest.approx(1 / math.pi, rel=0.02)
    assert by_name["pair_n"].gamma_dc == pytest.approx(by_name["pair_p"].gamma_dc, rel=1e-6)
    assert by_name["pair_p"].flicker_a2 == pytest.approx(1e-21 * bench.FLICKER_HZ)
    # a sine ISF is all odd, so the tank sees its whole rms
    assert by_name["tank"].gamma_rms == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_oscillator_noise_shape():
    result = bench.OscillatorNoise(4e9, 5e-3, -130.0, 100e3)
    levels = result.dbc_per_hz(np.array([1e5, 1e6, 1e7]))
    assert levels[1] == pytest.approx(-130 + 10 * math.log10(1.1))
    assert levels[2] == pytest.approx(-150 + 10 * math.log10(1.01))
    # below the corner the slope is 30 dB a decade
    assert result.dbc_per_hz(1e3) - result.dbc_per_hz(1e2) == pytest.approx(-30, abs=0.05)
    assert result.fom_db == pytest.approx(levels[1] - 72.04 + 6.99, abs=0.01)
    for offsets in ([], [0.0], [math.nan], [-1e6]):
        with pytest.raises(ValueError):
            result.dbc_per_hz(np.array(offsets))


def test_vctrl_for_four_gigahertz():
    points = [(0.45, 3.96e9), (0.9, 4.02e9), (1.35, 4.08e9)]
    assert vco_pn.vctrl_for(points, 4.0e9) == pytest.approx(0.75)
    assert vco_pn.vctrl_for(points[::-1], 4.05e9) == pytest.approx(1.125)
    for bad in ([(0.45, 3.96e9)], [(0.45, 4.02e9), (0.9, 3.96e9)], [(0.45, 4.01e9), (0.9, 4.02e9)]):
        with pytest.raises(SystemExit):
            vco_pn.vctrl_for(bad, 4.0e9)


def test_band_list():
    assert vco_pn.band_list("4-5") == [4, 5]
    assert vco_pn.band_list("3,0,15") == [3, 0, 15]
    for text in ("", "4-", "a-b", "14-16", "3,3", "5-4"):
        with pytest.raises(SystemExit):
            vco_pn.band_list(text)


def write_bands(path, bands, fom=lambda band: -196.0, corner=lambda band: 10.0):
    lines = ["band,fom_db,flicker_corner_khz"] + [f"{band},{fom(band)},{corner(band)}" for band in bands]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_merge_picks_the_worst_in_either_order(tmp_path):
    low = write_bands(tmp_path / "a.csv", range(8), fom=lambda band: -190.0 if band == 3 else -196.0)
    high = write_bands(tmp_path / "b.csv", range(8, 16), corner=lambda band: 40.0 if band == 12 else 10.0)
    for order in ([low, high], [high, low]):
        fom, corner = vco_pn.merge_tables(order, tmp_path / "all.csv")
        assert fom == ("band 3", -190.0) and corner == ("band 12", 40.0)
    assert (tmp_path / "all.csv").read_text().splitlines()[1].startswith("0,")


def test_merge_refuses_missing_repeated_or_garbled_bands(tmp_path):
    low = write_bands(tmp_path / "a.csv", range(8))
    with pytest.raises(SystemExit):
        vco_pn.merge_tables([low], tmp_path / "all.csv")
    with pytest.raises(SystemExit):
        vco_pn.merge_tables([low, write_bands(tmp_path / "b.csv", range(7, 16))], tmp_path / "all.csv")
    garbled = write_bands(tmp_path / "c.csv", range(8, 16))
    garbled.write_text(garbled.read_text().replace("-196.0", "nan", 1))
    with pytest.raises(SystemExit):
        vco_pn.merge_tables([low, garbled], tmp_path / "all.csv")
    with pytest.raises(SystemExit):
        vco_pn.merge_tables([low, tmp_path / "missing.csv"], tmp_path / "all.csv")
