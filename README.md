# Arrenta 4 GHz LC clock PLL for SKY130

This IP multiplies a 121.875 to 128.125 MHz reference by 32 in an inverse-class-F23 LC oscillator at 3.9 to 4.1 GHz
and delivers four quadrature phases at 1.95 to 2.05 GHz to a group of quarter-rate receive lanes (7.8 to 8.2 Gb/s).
A cross-coupled nfet_01v8_lvt pair sits on a 2:3 step-up transformer whose tight differential and common-mode
coupling shorts the second and third harmonics, and a 4-bit MIM bank with three AC-coupled varactor slices tunes it. A
CML divide-by-2 makes the four phases, a TSPC divide-by-16 closes the loop through a tri-state PFD, a single charge
pump and a third-order passive filter, and a constant-gm reference biases every block. It runs from 1.8 V and a 0.6 V
oscillator rail on the SKY130 kit (sky130A), over -40 to 125 C.

```
 ref ──> pfd ──up/dn──> cp ──vcp──> loop_filter ──vctrl──> vco + transformer ──d_p/d_n──> quad_gen ──> ph0 ph90 ph180 ph270
          ^ │ └─> clk_ctrl (ref/2), pd_wide ──> pll_ctrl ──band[3:0], force, cp_en, bias_en  │
          │ └────────────────────────────────────────────────────────────────────────────────┘ fbclk
          └──────────────── fb <── tspc_div16 ──> fb_half (fb/2) ──> pll_ctrl counter
 bias ──> vb_osc, CML and buffer tails, pump bias
```

## Results

Figures are from the schematic with estimated wire loads (nothing is drawn yet), made by `.ci/run` on a fresh clone
limited to two cores (the whole `signoff run signoff/pll.toml`, verdict SIGNOFF OPEN, 72 minutes); the closed-loop
figures are from the transistor loop.
Where a row is judged at several corners or samples, the worst is given.

| Row of the specification | Limit | Figure | Bench, corner | Source | Status |
|---|---|---|---|---|---|
| oscillator low end (osc_low) | at most 3.9 GHz | 3.883 GHz | vco_tune, ff_cold | schematic | met |
| oscillator high end (osc_high) | at least 4.1 GHz | 4.109 GHz | vco_tune, ss_hot | schematic | met |
| band overlap (band_overlap) | at least 20% of a step | 63.1% | vco_tune, ss_hot | schematic | met |
| static phase error (static_phase_error) | at most 40 ps | 11.7 ps | pump, ff_cold | schematic | met |
| static phase error, 10 mismatch samples a corner | at most 40 ps | 43.1 ps (42.5 at tt, 36.8 at ff_cold); ss_hot sample 4 does not converge | pump, ss_hot sample 9 | schematic | missed, pending |
| reference spur (ref_spur) | at most -40 dBc | -75.1 dBc | pump, ss_hot | schematic, K_VCO typed in | met |
| quadrature, 20 mismatch samples (quadrature) | at most 5 deg | 3.51 deg | quad, ss_hot sample 7 | schematic (the specification asks for the extracted layout) | met on the schematic |
| lock on transistors at typical (lock_tt) | at most 60 ps | 36.2 ps | loop, tt | schematic | met |
| lock on transistors (lock) | at most 60 ps | 43.8 ps (36.2 at tt, 24.0 at ff_cold) | loop, ss_hot | schematic | met |
| total power with all phases loaded (power) | at most 30 mW | 19.1 mW | loop, tt | schematic | met |
| lock time, bandwidth, peaking, random jitter | 30 us, 2 to 5 MHz, 2 dB, 1.5 ps | not measured | model | model not built | pending |
| model agreement (model_agreement) | at most 20% | not measured | loop | model not built | pending |
| logic bench, reset test, flow violations and slack | | not measured | logic, reset, flow | logic not built | pending |
| oscillator figure of merit, 1/f3 corner (stretch) | -170 dB, 1 MHz | not estimated | vco_pn | not built | stretch, gates nothing |

The loop runs' other figures (same run): one pre-roll at each corner left 0.031, 0.028 and 0.116 MHz of offset at
tt, ss_hot and ff_cold, and the mean of the last 10 cycles was -35.4, -42.5 and -21.6 ps. The corners took 890, 875
and 751 s of ngspice CPU on two busy cores. The lock transient at tt is in `doc/lock_transient.png` and the tuning
curves at tt in `doc/tuning_curves.png`, both drawn by `tools/plots.py` from that run.

By hand from the filter values (`sizing/loop.py`, K_VCO 100 MHz/V): crossover 1.90 MHz, phase margin 54 degrees,
closed-loop bandwidth 3.17 MHz and 1.41 dB of peaking at tt. These are analysis, not a row's figure; the rows are the
model's.

## Commands

Two commands do all the set-up on a fresh machine of this kind (Debian with ngspice 45, the sky130A kit under
`PDK_ROOT` and the `signoff` command installed); each makes the Python environment in `.venv` first.

| Command | What it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at typical, printing its lock figures and writing `doc/lock_transient.png` |
| `make test` | the tests: the known-answer tests of the measurement code (pytest), then `signoff run signoff/pll.toml` whole |

Other targets: `make bench-NAME` runs one bench at typical (`CORNER=ss_hot` for another corner), `make tables` builds
the gm/ID and delay tables that the scripts in `sizing/` read, `make tuning-plot` writes `doc/tuning_curves.png`,
`make loop-behavioural` runs the loop on behavioural blocks, and `make pending` prints the open items.

## Tools

The project needs `signoff` (the sign-off command, `signoff help`), ngspice 45, the sky130A kit with
sky130_fd_pr and sky130_fd_sc_hd, GNU make and Python 3.11 with numpy, scipy, matplotlib and pytest from PyPI
(`requirements.txt`). cocotb and gdstk, which the specification names for the model's bench and the layout, are
served by PyPI and come into `requirements.txt` with those parts. `.ci/run` makes the environment and calls
`make test`; it fails on a failing test and on SIGNOFF FAIL or ERROR. It prints `signoff/pending` first, so that
the sign-off's verdict ends its log, and runs as many simulations at once as the machine's CPUs or its cgroup CPU
quota allow, whichever is fewer.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and `pll_core.spice` above them |
| `benches/` | the benches that `signoff/pll.toml` runs, and behavioural stand-ins for loop-number checks |
| `sizing/` | the table builder and first-cut sizing scripts |
| `pllmeas/` | measurement code (edges, phase error, frequency, supply power) |
| `tests/` | known-answer tests; `tests/cases/` holds inputs written by the project |
| `tools/` | plot script for the datasheet figures |
| `doc/` | datasheet, design review, design failures, plots |
| `signoff/` | the configuration, the locked limits and the pending list |

Only SIGNOFF PASS from `signoff run signoff/pll.toml` is signed off.
