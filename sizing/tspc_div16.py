import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import tables

# targets
first_ghz = 2.5
slow_factor = 1.4      # ss, 1.71 V, 125 C against the typical table
margin = 1.5           # clock edges of 40 to 60 ps and an uneven duty cycle
wire_ff = 1.0
units = (1.0, 1.5, 2.0, 3.0, 4.0)

cgg_n = tables.load("nfet_01v8", 0.15).at_gmid(4)["cgg_per_um"] * 1e15
cgg_p = tables.load("pfet_01v8", 0.15).at_gmid(4)["cgg_per_um"] * 1e15


def node_delays(unit, buffer_n, buffer_p):
    """Typical delays of the three dynamic nodes of a TSPC stage whose devices are all unit wide.

    A stack of two devices acts as one of half the width. Each half period holds two node delays
    in series: y then q while the clock is high, x and the precharge of y while it is low.
    """
    x_load = cgg_n * unit + wire_ff
    y_load = (cgg_n + cgg_p) * unit + wire_ff
    q_load = (cgg_p + cgg_n / 2) * unit + cgg_n * buffer_n + cgg_p * buffer_p + wire_ff
    stacked = max(unit / 2, 0.5)
    return {
        "x": tables.inverter_delay_ps(stacked, max(unit / 2, 1.0), x_load),
        "y": tables.inverter_delay_ps(stacked, max(unit, 1.0), y_load),
        "q": tables.inverter_delay_ps(stacked, max(unit, 1.0), q_load),
    }


def smallest_unit(rate_ghz, buffer_n, buffer_p):
    budget_ps = 1e3 / (2 * rate_ghz) / slow_factor / margin
    for unit in units:
        delays = node_delays(unit, buffer_n, buffer_p)
        if max(delays["y"] + delays["q"], delays["x"]) <= budget_ps:
            return unit, delays, budget_ps
    raise SystemExit(f"no unit width reaches {rate_ghz:g} GHz")


def main():
    print(f"gate capacitance: nfet {cgg_n:.2f} fF/um, pfet {cgg_p:.2f} fF/um")
    print(f"margin {margin:g} on a slow corner {slow_factor:g} times slower than typical")
    rate = first_ghz
    for stage in (1, 2):
        buffer_n = 1.0 if stage == 1 else 0.5
        unit, delays, budget = smallest_unit(rate, buffer_n, 2 * buffer_n)
        print(f"stage {stage}: toggles at {rate * slow_factor * margin:g} GHz typical; half period {budget:.1f} ps")
        print(f"  devices w = {unit:g} um (d nfet {unit / 2:g} um), buffer wn {buffer_n:g} wp {2 * buffer_n:g} um")
        print("  node delays " + ", ".join(f"{name} {value:.1f} ps" for name, value in delays.items()))
        clock_ff = (2 * cgg_p + 2 * cgg_n) * unit
        print(f"  clock load {clock_ff:.1f} fF")
        rate /= 2
    print("stages 3 and 4: minimum widths, nfet 0.42 um, pfet 0.84 um")


if __name__ == "__main__":
    main()
