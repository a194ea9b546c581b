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

Figures come from `.ci/run` on a fresh clone on 8 cores at commit 54d9d89 (`signoff run signoff/quad_gen.toml` and
the whole `signoff run signoff/pll.toml`, with their faults), except where a row names another run. quad_gen is drawn
(`doc/quad_gen_layout.png`) and every bench that holds it simulates its extraction (Magic's, with each transistor's
fingers joined again); the other blocks are schematics with estimated wire loads; the kit's standard cells inside
them are simulated from the kit's netlists, without junction or wiring capacitance. "Schematic + extracted quad_gen"
marks a figure from such a bench. Where a row is judged at several corners or samples, the worst is given.

| Row of the specification | Limit | Figure | Bench, corner | Source | Status |
|---|---|---|---|---|---|
| oscillator low end (osc_low) | at most 3.9 GHz | 3.823 GHz | vco_tune, ff_cold | schematic + extracted quad_gen | met |
| oscillator high end (osc_high) | at least 4.1 GHz | 4.181 GHz | vco_tune, ss_hot | schematic + extracted quad_gen | met |
| band overlap (band_overlap) | at least 20% of a step | 127.6% | vco_tune, ss_hot | schematic + extracted quad_gen | met |
| lock from reset (lock_time) | at most 30 us | 27.0 us | model, ss_hot (128.125 MHz), from the off state | model fitted at its corner, with pll_ctrl | met |
| bandwidth (bandwidth) | 2 to 5 MHz | 2.46 to 4.05 MHz | model, ss_hot and ff_cold, over the pump window with the loop's sampling | model | met |
| peaking (peaking) | at most 2 dB | 1.45 dB | model, ff_cold, over the pump window with the loop's sampling | model | met |
| random jitter (random_jitter) | at most 1.5 ps | 0.714 ps at ss_hot (0.604 at tt, 0.523 at ff_cold), the pump 0.69 ps of it | model | model, estimated from simulated sensitivities and device noise (schematic + extracted quad_gen) | met |
| reference spur (ref_spur) | at most -40 dBc | -72.6 dBc | pump, ff_cold | schematic, K_VCO measured in the run | met |
| static phase error, worse of the two stated ref edges (static_phase_error) | at most 40 ps | 22.3 ps | pump, ss_hot | schematic | met |
| static phase error, 10 mismatch samples a corner (static_phase_error_mismatch) | at most 40 ps | 35.0 ps; the 50-sample run at ss_hot at commit 52890f7 had 3 of 49 samples over 40 ps (45.5 ps worst) | pump, ss_hot sample 8 | schematic | met on the 10 samples, pending as static_error_spread |
| quadrature, 20 mismatch samples (quadrature) | at most 5 deg | 3.32 deg | quad, ss_hot sample 7 | extracted layout | met |
| quadrature without mismatch (quadrature_nominal, signoff/quad_gen.toml) | at most 5 deg | 0.40 deg | quad, ss_hot | extracted layout, with DRC and LVS clean | met |
| lock on transistors at typical (lock_tt) | at most 60 ps | 15.6 ps | loop, tt | schematic + extracted quad_gen | met |
| lock on transistors (lock) | at most 60 ps | 26.0 ps at ss_hot (20.5 at ff_cold, 15.6 at tt) | loop | schematic + extracted quad_gen | met |
| total power with all phases loaded (power) | at most 30 mW | 18.1 mW | loop, tt | schematic + extracted quad_gen | met |
| model agreement (model_agreement) | at most 20% | 7.7% at ff_cold (6.3% at tt, 5.8% at ss_hot) | loop | schematic + extracted quad_gen against the model | met |
| logic bench (logic_bench, logic_cases) | 0 failures, at least 5 cases | 0 failures in 23 cases | logic | RTL in Icarus with cocotb | met |
| reset test (logic_reset) | 0 unknown outputs | 0 | reset | RTL in Icarus | met |
| flow violations and slack (flow_violations, slack_slow, slack_fast) | 0, at least 0 ns, at least 0 ns | 0 violations, 0.337 ns, 0.105 ns | flow, the flow's slow and fast corners | pll_ctrl through the stock OpenROAD flow | met |
| oscillator figure of merit, 1/f3 corner (vco_fom, flicker_corner, stretch) | at most -170 dB, at most 1 MHz | -184.6 dB at ss_hot (-187.0 at tt, -188.5 at ff_cold); 113.9 kHz at ff_cold (85.9 at tt, 62.8 at ss_hot) | vco_pn, the lock band at 4.0 GHz | estimate from the ISF, .noise and the slow nodes' frequency per volt, schematic + extracted quad_gen | met, stretch |

Five rows of the project's own are judged with them: the drift margin (drift_margin, at least 3 MHz, 9.0 MHz at
ss_hot from vco_drift), the bias start-up (bias_startup, met at every corner), the oscillator's return after
bias_en is low for 100 ns (restart, at most 0.4 us from bias_en rising to the swing and vb_osc settled, 0.238 us at
ss_hot from the restart bench), vctrl's swing at twice the oscillator's frequency in the loop (vctrl_ripple, at most
20 mV, 10.2 mV at ff_cold), and the oscillator's drift over the loop's first pre-roll (drift, -0.2 to +0.2 kHz/ns),
which reads -0.052 kHz/ns at tt and -0.131 at ss_hot and misses at ff_cold (+0.253), so it stands in
`signoff/pending`.

The ref port is stated as a 0 to vdd clock with a 20 to 80% rise of 100 to 400 ps from 50 ohm. ref and fb pass
through the same receiver in the PFD, the pump bench reads the static error with both stated edges and fb from a copy
of the divider's output stage, and the loop drives ref with the fast edge. The loop bench holds the oscillator's slow
nodes until its swing has built up, so its first pre-roll is on target at every corner and the main run starts from
a settled oscillator.

Closed loop on transistors, by corner (schematic with the extracted quad_gen, the `.ci/run` at commit 54d9d89; the
mismatch column is the pump bench's, schematic). The pump column is the pump bench's static error at the loop's lock point with the pump driving the filter,
which the loop's static offset must meet within 10 ps.

| Corner | lock_error_ps (60) | static_offset_ps (pump) | model_error_pct (20) | vctrl_ripple_mv (20) | drift_khz_per_ns | pre-rolls | mismatch, worst of 10 (40 ps) |
|---|---|---|---|---|---|---|---|
| tt | 15.6 | -4.6 (-7.8) | 6.3 | 6.0 | -0.052 | 1 | 24.6 ps, all 10 ran |
| ss_hot | 26.0 | -11.8 (-16.6) | 5.8 | 2.9 | -0.131 | 1 | 35.0 ps, all 10 ran |
| ff_cold | 20.5 | -6.4 (-9.3) | 7.7 | 10.2 | +0.253 | 1 | 21.6 ps, all 10 ran |

The loop at tt with a 2.5 ps step (`make loop-fine-step`, commit 863a837's cells, 2774 CPU-s) read a lock error of
18.3 ps against the 5 ps run's 15.6 ps, a static offset of -3.9 ps against -5.4 ps, and took 3 pre-rolls.

The ten samples of the mismatch row move with the order in which the deck's devices take their draws, so they say
little about the spread: the same row read 56.6 ps at ss_hot at commit ec5c979, with one more flip-flop in the pump
bench's fb fixture, and 48.7 ps at commit befbf8f, with one more device in the bias block. The spread itself is the
50-sample run's, recorded in the datasheet.

That `.ci/run` ended in SIGNOFF PASS for quad_gen and SIGNOFF OPEN for the PLL, whose one missed row, drift, stands
in `signoff/pending`, and every fault was caught (three in `signoff/pll.toml`, one in `signoff/quad_gen.toml`). It
took 39.4 minutes and 182.9 CPU-minutes of bench runs in both configurations with every fault, and every bench stayed
within 0.21 of its time-out. The same machine's `.ci/run`s at commits 10e2b97 and befbf8f read 200.0 and 260.3
CPU-minutes with the same loop figures, so the sum moves by a third from run to run. The model bench's dividers' part
is ph0's chain only (`signoff/pending`, divider_noise_points). The loop took 1192 s at its slowest corner, over the
10 CPU-minutes a corner that it aims at (loop_cpu), and the model 515 s with its noise estimate (model_cpu).

The loop model's table in `doc/datasheet.rst` gives every corner. The lock transient at tt is in
`doc/lock_transient.png` and the tuning curves at tt in `doc/tuning_curves.png`, both drawn by `tools/plots.py`.

## Commands

Two commands do all the set-up on a fresh machine of this kind (Debian with ngspice 45, the sky130A kit under
`PDK_ROOT` and the `signoff` command installed); each makes the Python environment in `.venv` first.

| Command | What it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at typical, printing its lock figures and drawing its lock transient into `build/lock_transient.png` (`LOCK_PLOT=doc/lock_transient.png` renews the committed plot) |
| `make test` | the tests: the known-answer tests of the measurement code (pytest), then the layout of quad_gen, `signoff run signoff/quad_gen.toml` and `signoff run signoff/pll.toml` whole |

Other targets: `make layout` draws quad_gen (`build/gds`) and writes its extraction with each transistor's fingers joined (`build/extracted/quad_gen_merged.spice`), which the benches simulate, `make layout-plot` writes `doc/quad_gen_layout.png`, `make bench-NAME` runs one bench at typical (`CORNER=ss_hot` for another corner), `make gain-step`
steps vctrl by 20 mV against a twin run and reports the oscillator's gain against time, `make tables` builds
the gm/ID and delay tables that the scripts in `sizing/` read, `make tuning-plot` writes `doc/tuning_curves.png`,
`make loop-behavioural` runs the loop on behavioural blocks, and `make pending` prints the open items.

## Tools

The project needs `signoff` (the sign-off command, `signoff help`), ngspice 45, Icarus Verilog 13 (`iverilog` and
`vvp`), the sky130A kit with sky130_fd_pr and sky130_fd_sc_hd, GNU make and Python 3.11 with numpy, scipy,
matplotlib, pytest, cocotb and gdstk from PyPI (`requirements.txt`), and for the layout Magic with the kit's
sky130A.magicrc (device cells, DRC and extraction), netgen and KLayout (through `signoff`), and `$PYTHON_EXE`, a
Python with the klayout module, for the layout plot. The flow bench needs the OpenROAD flow scripts in `FLOW_HOME`
(platform sky130hd) with Yosys, OpenROAD and KLayout. `.ci/run` makes the environment and calls `make test`; it fails on a
failing test and on SIGNOFF FAIL or ERROR. It prints `signoff/pending` first and ends with the CPU time of every
bench run against its time-out (`tools/cpu_table.py`), and runs as many simulations at once as the machine's CPUs or
its cgroup CPU quota allow, whichever is fewer.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and `pll_core.spice` above them |
| `benches/` | the benches that `signoff/pll.toml` runs, and behavioural stand-ins for loop-number checks |
| `sizing/` | the table builder and first-cut sizing scripts |
| `pllbench/` | code that several benches share (ngspice runs, the oscillator deck, the pump, PFD and filter decks, the ngspice CPU record, the cocotb harness of pll_ctrl) |
| `pllmeas/` | measurement code (edges, phase error, frequency, supply power, the flow's reports) |
| `tests/` | known-answer tests; `tests/cases/` holds inputs written by the project |
| `rtl/` | the controller pll_ctrl in SystemVerilog |
| `flow/` | the script and SDC that take pll_ctrl through the stock OpenROAD flow |
| `model/` | the edge-by-edge loop model, its fits and its linear transfer functions |
| `layout/` | the layout of quad_gen: the device list for Magic, one gdstk script a cell, and the finger merge of the extraction |
| `tools/` | plot scripts for the datasheet figures and the layout, the area estimate and the CPU table of a sign-off run |
| `doc/` | datasheet, design review, design failures, plots |
| `signoff/` | the configuration, the locked limits and the pending list |

Only SIGNOFF PASS from `signoff run signoff/quad_gen.toml` and `signoff run signoff/pll.toml` is signed off.
