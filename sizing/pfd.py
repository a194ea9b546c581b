import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import tables

# targets
edge_ps = 35.0          # output delay into the pump's input inverter and its wire, a tenth of the pulse
wire_ff = 4.0
pump_input = (0.65, 1.0)  # the pump's inv_1 on each of up, upb, dn, dnb

# kit inverters, nfet and pfet width in um
inverters = {"inv_1": (0.65, 1.0), "inv_2": (1.3, 2.0), "inv_4": (2.6, 4.0)}

cgg_n = tables.load("nfet_01v8", 0.15).at_gmid(4)["cgg_per_um"] * 1e15
cgg_p = tables.load("pfet_01v8", 0.15).at_gmid(4)["cgg_per_um"] * 1e15


def gate_ff(wn, wp):
    return cgg_n * wn + cgg_p * wp


def smallest_driver(load_ff):
    for name, (wn, wp) in inverters.items():
        delay = tables.inverter_delay_ps(wn, wp, load_ff)
        if delay <= edge_ps:
            return name, delay
    raise SystemExit(f"no kit inverter drives {load_ff:.1f} fF within {edge_ps:g} ps")


def main():
    print(f"gate capacitance: nfet {cgg_n:.2f} fF/um, pfet {cgg_p:.2f} fF/um")

    # output drivers
    output_ff = gate_ff(*pump_input) + wire_ff
    driver, delay = smallest_driver(output_ff)
    print(f"output load {output_ff:.1f} fF: {driver}, {delay:.1f} ps")

    # complement pair: an inverter beside a pass gate, both into the same driver
    wn, wp = inverters[driver]
    stage_ff = gate_ff(wn, wp) + 1.0
    inverter_ps = tables.inverter_delay_ps(*inverters["inv_2"], stage_ff)
    print(f"complement stage: inv_2 into {stage_ff:.1f} fF, {inverter_ps:.1f} ps")
    # both pass devices conduct for most of an edge, so each takes about half of the inverter's width
    pass_n, pass_p = inverters["inv_2"][0] / 2, inverters["inv_2"][1] / 2
    print(f"pass gate first cut: nfet w={pass_n:.2f} um, pfet w={pass_p:.2f} um")


if __name__ == "__main__":
    main()
