import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import tables

# tank, from the transformer bench with the planned capacitances
l_primary = 0.888e-9
l_secondary = 1.998e-9
z_tank = 300.0
passive_gain = 1.6
f_centre = 4.0e9
f_model_over_eq3 = 1.035

# targets
startup_gain = 3.0
startup_margin = 1.5
vosc = 0.6
# 3.84 to 4.16 GHz at ss_hot (0.968 of tt at the top) and ff_cold (1.042 of tt at the bottom)
band_low = 3.69e9
band_high = 4.30e9
# K_VCO at tt for at least 100 MHz/V at ss_hot, where the slices give about 0.86 of tt
kvco = 130e6
window = 0.9
bands = 16
step = (band_high - band_low - kvco * window) / (bands - 1)

# cross-coupled pair at gm/id 16 (vb_osc near 0.66 V)
pair = tables.load("nfet_01v8_lvt", 0.15)
gmid = 16.0
point = pair.at_gmid(gmid, vds=vosc)
gm_needed = 2 * startup_gain * startup_margin / (z_tank * passive_gain)
pair_w = gm_needed / point["gm_per_um"]
pair_a = pair_w * point["id_per_um"]
print(f"pair: w = {pair_w:.0f} um, {pair_a * 1e3:.2f} mA each at vgs {point['vgs']:.3f} V, "
      f"{point['id_per_um'] * 1e6:.1f} uA/um, cgg {pair_w * point['cgg_per_um'] * 1e15:.0f} fF")

# tank capacitance at the centre, coupled model above equation 3
omega = 2 * math.pi * f_centre / f_model_over_eq3
denominator = 1 / omega ** 2
c_primary = 0.5 * denominator / l_primary
c_secondary = 0.5 * denominator / l_secondary
print(f"tank: {2 * c_primary * 1e12:.2f} pF a drain, {2 * c_secondary * 1e12:.2f} pF a gate (to ground)")

# bank unit on the gates: one step moves the denominator by 2 step / f
print(f"band set: {band_low / 1e9:.2f} to {band_high / 1e9:.2f} GHz at tt, step {step / 1e6:.1f} MHz")
unit_differential = 2 * step / f_centre * denominator / l_secondary
unit_mim = 2 * unit_differential
print(f"bank: unit {unit_mim * 1e15:.1f} fF a side, {bands - 1} units, "
      f"mim side {math.sqrt(unit_mim / 2e-15):.2f} um")

# varactor change on the drains over the window
swing_differential = 2 * kvco * window / f_centre * denominator / l_primary
coupling = 5 / 6
spread = 0.7
varactor_step = 3.5e-15
needed = 2 * swing_differential / coupling ** 2 / spread
print(f"varactors: {needed * 1e15:.0f} fF of change a side, "
      f"{needed / varactor_step:.0f} units of w=3 l=0.18 over three slices")
