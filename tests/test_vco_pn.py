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


def raw_text(vectors, points=1):
    """An ngspice ascii raw file of the given vectors ({name: values})."""
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def pair_vectors(points, flicker=2e-10, white=3e-11):
    vectors = {"frequency": [1e5], "inoise_spectrum": [1.0]}
    for index in range(points):
        for device in bench.PAIR:
            stem = f"onoise.m.{device}{index}.msky130_fd_pr__nfet_01v8_lvt"
            vectors[stem] = [white]
            vectors[stem + ".1overf"] = [flicker]
            vectors[stem + ".id"] = [white / 2]
    vectors["onoise_spectrum"] = [1.0]
    return {name: np.array(values, dtype=float) for name, values in vectors.items()}


def test_read_raw_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw_text({"frequency": [1e2, 1e3, 1e4], "onoise_spectrum": [3e-8, 2e-8, 1e-8]}, 3))
    vectors = bench.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e2, 1e3, 1e4])
    assert vectors["onoise_spectrum"][2] == pytest.approx(1e-8)


@pytest.mark.parametrize("change", ["short", "nan", "word", "no_values", "count", "missing"])
def test_read_raw_refuses_garbled_files(tmp_path, change):
    path = tmp_path / "a.raw"
    text = raw_text({"frequency": [1e2, 1e3], "onoise_spectrum": [3e-8, 2e-8]}, 2)
    if change == "short":
        text = text.rsplit("\n", 2)[0] + "\n"
    elif change == "nan":
        text = text.replace("2.000000000000000e-08", "nan")
    elif change == "word":
        text = text.replace("2.000000000000000e-08", "garbled")
    elif change == "no_values":
        text = text.replace("Values:", "")
    elif change == "count":
        text = text.replace("No. Variables: 2", "No. Variables: 3")
    if change != "missing":
        path.write_text(text)
    with pytest.raises(SystemExit):
        bench.read_raw(path)


def test_read_pair_squares_the_device_lines():
    points = 4
    densities = bench.read_pair(pair_vectors(points), pair_vectors(points, white=5e-11), points)
    # the device line, not its parts, is the white density; the 1/f generator alone is the flicker
    assert densities["xpair_n"]["white"] == pytest.approx(np.full(points, 25e-22))
    assert densities["xpair_p"]["flicker"] == pytest.approx(np.full(points, 4e-20))


@pytest.mark.parametrize("change", ["missing_point", "extra_point", "negative", "missing_flicker"])
def test_read_pair_refuses_garbled_vectors(change):
    points = 4
    low = pair_vectors(points)
    if change == "missing_point":
        low = {name: values for name, values in low.items() if ".xpair_n2." not in name}
    elif change == "extra_point":
        low["onoise.m.xpair_p7.msky130_fd_pr__nfet_01v8_lvt.1overf"] = np.array([1e-10])
    elif change == "negative":
        low["onoise.m.xpair_p1.msky130_fd_pr__nfet_01v8_lvt.1overf"] = np.array([-1e-10])
    elif change == "missing_flicker":
        low = {name: values for name, values in low.items() if not name.endswith(".1overf")}
    with pytest.raises(SystemExit):
        bench.read_pair(low, pair_vectors(points), points)


def test_pair_copies_chain_every_point():
    theta = np.arange(3) * 2 * math.pi / 3
    bias = {"theta": theta, "d_p": [0.1, 0.2, 0.3], "d_n": [1.1, 1.2, 1.3], "g_p": [0.4, 0.5, 0.6], "g_n": [0.7, 0.8, 0.9]}
    text, top, source = bench.pair_copies(NETLIST, bias)
    lines = text.splitlines()
    assert "xpair_n2 nd_xpair_n2 ng_xpair_n2 0 0 sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40" in lines
    assert "vdrain_xpair_n1 nd_xpair_n1 0 dc 1.200000" in lines
    assert "vgate_xpair_p2 ng_xpair_p2 0 dc 0.600000" in lines
    assert "hsense_xpair_p0 sum_xpair_p0 0 vdrain_xpair_p0 1" in lines
    assert "hsense_xpair_n0 sum_xpair_n0 sum_xpair_p0 vdrain_xpair_n0 1" in lines
    assert top == "sum_xpair_n2"
    # one gate source carries the input that .noise asks for, and no other
    assert source == "vgate_xpair_p0" and "vgate_xpair_p0 ng_xpair_p0 0 dc 0.400000 ac 1" in lines
    assert sum(" ac 1" in line for line in lines) == 1
    deck = bench.pair_deck("h.spice", NETLIST, bias, 4e9)
    assert "noise v(sum_xpair_n2) vgate_xpair_p0 lin 1 1.000000e+05 1.000000e+05 1" in deck
    assert "write pn_pair_white.raw" in deck


def test_read_tank():
    assert bench.read_tank("replica 5.1e-05\ntanknoise 1.4e-11\ntankcm 2e-12\n") == (
        pytest.approx(1.96e-22), pytest.approx(4e-24), pytest.approx(5.1e-5))
    for log in ("replica 5.1e-05\ntanknoise 1.4e-11\n", "tanknoise 1.4e-11\ntankcm 2e-12\n",
                "replica 5.1e-05\ntanknoise\ntankcm 2e-12\n",
                "replica 5.1e-05\ntanknoise 1.4e-11\ntanknoise 1.4e-11\ntankcm 2e-12\n",
                "replica 0\ntanknoise 1.4e-11\ntankcm 2e-12\n", "replica 5.1e-05\ntanknoise 1.4e-11\ntankcm 0\n"):
        with pytest.raises(SystemExit):
            bench.read_tank(log)


def node_vectors(flicker_share=0.25):
    offsets = np.array([1e2, 1e4, 1e6])
    total = np.array([4e-8, 2e-8, 1e-8])
    vectors = {"frequency": offsets, "onoise_spectrum": total, "inoise_spectrum": total,
               "onoise.m.xbias.xreplican.msky130_fd_pr__nfet_01v8_lvt.1overf": total * math.sqrt(flicker_share / 2),
               "onoise_r.xbias.xfilterr.rbody_1overf": total * math.sqrt(flicker_share / 2),
               "onoise_r.xbias.xfilterr.rbody_thermal": total * math.sqrt(max(1 - flicker_share, 0))}
    return vectors


def test_node_table_sums_the_flicker_generators():
    offsets, total, flicker = bench.node_table(node_vectors(), "vb_osc")
    assert total == pytest.approx([16e-16, 4e-16, 1e-16])
    assert flicker == pytest.approx(total / 4)
    with pytest.raises(SystemExit):
        bench.node_table({name: values for name, values in node_vectors().items() if name != "onoise_spectrum"}, "vb_osc")
    with pytest.raises(SystemExit):
        bench.node_table(node_vectors(flicker_share=1.5), "vb_osc")


def lift_log(base_ps=3000.0, lifted_ps=None):
    lifted_ps = lifted_ps or {}
    lines = [f"lift base {math.floor(base_ps)} {base_ps % 1:.6f} 1.1", "start 1612 0.25"]
    for label in bench.SLOW_NODES:
        span = lifted_ps.get(label, base_ps)
        lines.append(f"lift {label} {math.floor(span)} {span % 1:.6f} 1.1")
    return "\n".join(lines) + "\n"


def test_read_sensitivities_sign_and_size():
    # 6 cycles in 1500 ps is 4 GHz; a node whose lift slows the span by 0.15 ps loses 400 kHz in 20 mV
    assert bench.LIFT_CYCLES == 6 and bench.LIFT_V == 0.02
    period, start, gains = bench.read_sensitivities(lift_log(1500.0, {"slice1": 1500.15, "vb_osc": 1499.925}))
    assert period == pytest.approx(250e-12)
    assert start == pytest.approx(1612.25e-12)
    assert gains["slice1"] == pytest.approx(-(4e9 - 6 / 1500.15e-12) / 0.02, rel=1e-9)
    assert gains["slice1"] == pytest.approx(-20e6, rel=1e-3)
    assert gains["vb_osc"] == pytest.approx(10e6, rel=1e-3)
    assert gains["slice0"] == 0


def test_sensitivity_deck_lifts_one_node_at_a_time():
    initial = {node: "0.5" for nodes in bench.SLOW_NODES.values() for node in nodes}
    deck = bench.sensitivity_deck("h.spice", "n.spice", 1.8, 7, 0.9, initial)
    assert "v(xvco.var1_n)={0.5+lift2}" in deck and "v(vb_osc)={0.5+lift0}" in deck
    assert "cdivider fbclk 0 15f" in deck and "tspc_div16" not in deck
    runs = deck.split("reset")
    assert len(runs) == 1 + len(bench.SLOW_NODES)
    assert "alterparam lift2 = 0.02" in runs[2] and "alterparam lift1 = 0" in runs[2]
    with pytest.raises(SystemExit):
        bench.sensitivity_deck("h.spice", "n.spice", 1.8, 7, 0.9, {"vb_osc": "0.6"})


@pytest.mark.parametrize("log", [
    lift_log().replace("lift slice2", "lift slice9"),
    lift_log().replace("lift base 3000", "lift base -3000"),
    lift_log() + "lift slice0 3000 0.5 1.1\n",
    lift_log().replace(" 1.1\n", " 0.05\n", 1),
    lift_log().replace("lift vb_osc 3000 0.000000", "lift vb_osc 3000"),
    lift_log().replace("start 1612 0.25\n", ""),
    lift_log().replace("start 1612 0.25", "start 1612"),
    lift_log().replace("start 1612 0.25", "start 1612 1.25"),
    lift_log() + "start 1612 0.25\n",
    "",
])
def test_read_sensitivities_refuses_garbled_logs(log):
    with pytest.raises(SystemExit):
        bench.read_sensitivities(log)


def test_node_sources_split_thermal_and_flicker():
    table = (np.array([1e3, 1e6]), np.array([4e-16, 1e-16]), np.array([1e-16, 1e-18]))
    tables = {name: table for name in bench.NODE_OUTPUTS}
    gains = {"vb_osc": -120e6, "slice0": -8e6, "slice1": -50e6, "slice2": -74e6}
    nodes = {node.name: node for node in bench.node_sources(gains, tables)}
    assert sorted(nodes) == sorted(gains)
    assert nodes["vb_osc"].hz_per_v == -120e6
    assert nodes["slice2"].thermal_v2_per_hz == pytest.approx((3e-16, 0.99e-16))
    assert nodes["slice2"].flicker_v2_per_hz == pytest.approx((1e-16, 1e-18))
    with pytest.raises(SystemExit):
        bench.node_sources(gains, {name: table for name in bench.NODE_OUTPUTS if name != "slice1"})


def test_corner_spread_in_either_order():
    assert vco_pn.corner_spread(10e3, [8e3, 12.5e3]) == pytest.approx(0.25)
    assert vco_pn.corner_spread(10e3, [12.5e3, 8e3]) == pytest.approx(0.25)
    assert vco_pn.corner_spread(10e3, [10e3, 13e3, 9e3]) == pytest.approx(0.3)
    for corner, halves in ((10e3, []), (10e3, [math.nan]), (10e3, [0.0]), (0.0, [1e3]), (10e3, [8e3, -1e3])):
        with pytest.raises(SystemExit):
            vco_pn.corner_spread(corner, halves)


def test_figures_give_each_node_its_share():
    # a node as loud as the devices' thermal part at both offsets; the devices' 1 kHz corner adds 10% at 10 kHz
    node = pn.NodeSource("vb_osc", -100e6, (1e3, 1e7), (2e-17, 2e-17), (0.0, 0.0))
    result = bench.OscillatorNoise(4e9, 5e-3, -130.0, 50e3, device_corner_hz=1e3, nodes=(node,),
                                   half_corners_hz=(("even_points", 55e3, 1.1e3), ("odd_points", 45e3, 0.95e3)))
    rows = dict(vco_pn.figures(result))
    assert rows["vb_osc_1mhz_dbc"] == pytest.approx(-130.0, abs=1e-6)
    assert rows["vb_osc_10khz_dbc"] == pytest.approx(-90.0, abs=1e-6)
    assert rows["vb_osc_1mhz_pct"] == pytest.approx(100 / 2.001)
    assert rows["vb_osc_10khz_pct"] == pytest.approx(100 / 2.1)
    assert rows["phase_noise_1mhz_dbc"] == pytest.approx(-130 + 10 * math.log10(2.001))
    assert rows["vb_osc_mhz_per_v"] == pytest.approx(-100.0)
    assert rows["corner_half_spread"] == pytest.approx(0.1)
    assert rows["device_corner_half_spread"] == pytest.approx(0.1)
    assert rows["flicker_corner_khz"] == pytest.approx(50.0)


def test_whole_corner_without_nodes_is_the_devices():
    assert bench.whole_corner(-130.0, 10e3, []) == pytest.approx(10e3, rel=1e-6)
    # a thermal-only node lowers the corner as it adds to the 1/f^2 part: here by half
    node = pn.NodeSource("slice0", 100e6, (1e3, 1e7), (2e-17, 2e-17), (0.0, 0.0))
    assert bench.whole_corner(-130.0, 10e3, [node]) == pytest.approx(5e3, rel=1e-6)
    with pytest.raises(SystemExit):
        bench.whole_corner(-130.0, 0.0, [node])


def test_kicks_gather_where_the_pair_conducts():
    phases = bench.kick_phases(24, 16)
    assert phases.size == 24 and np.all(np.diff(phases) > 0)
    assert np.sum(phases > math.pi) == 16
    assert phases[0] == pytest.approx(math.pi / 16) and phases[-1] == pytest.approx(2 * math.pi - math.pi / 32)
    with pytest.raises(ValueError):
        bench.kick_phases(24, 24)


def test_kick_starts_put_each_centre_at_its_phase():
    period, first = 250e-12, 1.6e-9
    phases = bench.kick_phases()
    starts = np.array(bench.kick_starts(first, period, phases))
    centres = starts + bench.KICK_RISE_S + bench.KICK_FLAT_S / 2
    cycles = (centres - first) / period
    assert np.mod(cycles, 1) * 2 * math.pi == pytest.approx(phases, abs=1e-9)
    assert cycles[0] == pytest.approx(bench.LEAD_CYCLES + phases[0] / (2 * math.pi))
    assert np.all(np.diff(cycles) >= bench.CYCLES_PER_KICK)
