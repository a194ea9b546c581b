Datasheet: 4 GHz LC clock PLL for SKY130
=========================================

The PLL multiplies a 121.875 to 128.125 MHz reference by 32 in an inverse-class-F23 LC oscillator and delivers four
quadrature phases at 1.95 to 2.05 GHz, each driving 50 fF of lane load. It runs from vdd = 1.8 V and an oscillator
rail vosc = 0.6 V, each within 5%, over -40 to 125 C, on the SKY130 kit (sky130A).

Every figure below names the run that made it and says whether it comes from the schematic, the model or an
extracted layout. Nothing is drawn yet, so every circuit figure is from the schematic, with estimated wire loads.
The sign-off run named below is `.ci/run` on a fresh clone on 8 cores at commit bab51c7.

The controller pll_ctrl, its ports, registers and sequences are described in ``doc/pll_ctrl.rst``. Its force_en
output drives the force input below (force is a reserved word in SystemVerilog).

Operation
---------

A cross-coupled nfet_01v8_lvt pair (w = 200 um each) sits on a 2:3 step-up transformer. The primary carries the
drains and its centre tap is on vosc. The secondary is cross-connected to the gates and its centre tap is on vb_osc,
which a replica of the pair in the bias block sets to about 0.66 V at tt, so the pair's current (2 mA a device at tt)
follows the constant-gm reference. The transformer's tight differential and common-mode coupling (k_DM 0.83, k_CM
0.48) presents low impedances at the second and third harmonics. A 4-bit binary MIM bank with nfet switches on the
gate nodes selects one of 16 bands (code 0 is the highest frequency), and three varactor slices, AC-coupled to the
drains through MIM and biased from a resistor ladder on vdd, tune within a band. Their wells are on vctrl, so raising
vctrl raises the frequency.

The drains are AC-coupled into a CML divide-by-2 whose master and slave latches give I and Q at half the oscillator
frequency. Six identical CML-to-CMOS buffers drive ph0, ph90, ph180, ph270, the feedback clock and a dummy, so every
divider output carries the same load. A TSPC divide-by-16 returns the feedback clock fb at the reference frequency
and a counting tap fb_half at half of it.

The PFD is two hand-drawn flip-flops with a delayed reset, and its outputs are buffered by inv_4 and inv_8 cells so
that the up and dn paths to the pump switches match. Its complementary outputs drive a cascoded current-steering pump
of 320 uA whose current is set by a V/R reference (a fraction of vdd across a res_high_po resistor of the same kind as
R1), so that Icp R1 tracks over corners. A unity-gain buffer holds the dump node at vcp. The third-order filter is
R1 = 11.5 kohm and C1 = 45 pF in series with C2 = 1.15 pF from vcp, then R3 = 2.25 kohm to vctrl, where the
oscillator's own capacitance (the varactors and a MIM that keeps their wells quiet, 2.28 pF at tt) is C3. The PFD
also divides the reference by 2 for the controller (clk_ctrl) and samples up with a delayed reference and dn with an
equally delayed feedback clock, so that a phase error wider than the reset
pulse plus about 250 ps reads as pd_wide in either direction.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V and ground
   * - vosc
     - supply
     - 0.6 V oscillator rail (transformer primary centre tap)
   * - ref
     - input
     - reference clock, 121.875 to 128.125 MHz, CMOS
   * - band0 to band3
     - input
     - band code, 0 is the highest band
   * - force
     - input
     - ties vcp to vdd/2 during the band search
   * - cp_en
     - input
     - enables the charge pump; low steers both currents to the dump node
   * - bias_en
     - input
     - enables the bias; low turns every current off
   * - ph0, ph90, ph180, ph270
     - output
     - quadrature phases at half the oscillator frequency, CMOS, 50 fF each
   * - fb, fb_half
     - output
     - feedback clock (oscillator / 32) and counting tap (oscillator / 64)
   * - clk_ctrl
     - output
     - reference / 2, clock of the controller
   * - pd_wide
     - output
     - phase error wider than the reset pulse plus about 250 ps at the last sample

Results
-------

The rows of the specification, their figures and their status are in the results table of ``README.md``, with the
run that made each.

Block figures
-------------

The block benches print these figures at tt unless a corner is named, on the schematic. The vco, pump and bias
figures come from the sign-off run; the others come from ``signoff sim signoff/pll.toml BENCH --corner CORNER``, run
while the blocks were designed, because the sign-off runs only the benches that hold a row. The power budget is the
plan's.

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Figures
     - Power at tt, budget
   * - transformer (transformer)
     - differential resonance 3.965 GHz and common-mode resonance 6.70 GHz with the planned 1.72 and 0.96 pF a node;
       recovered k_DM 0.830 and k_CM 0.480
     - none
   * - vco (vco_tune, vctrl through the filter)
     - bands 3.693 to 4.285 GHz (3.557 to 4.171 at ss_hot, 3.827 to 4.406 at ff_cold), steps 28.3 to 35.0 MHz
       (38.9 at ss_hot); K_VCO 103 to 154 MHz/V over the window and the used bands (1.50 times; 102 to 140 at
       ss_hot, 109 to 164 at ff_cold), 139 MHz/V at vdd/2 in band 7; start-up gain 4.59 (3.39 at ss_hot); 2.28 pF
       on vctrl; 4.0 GHz in band 7 at vctrl 0.99 V
     - 5.03 mW on vosc, budget 2.0
   * - quad_gen (quad)
     - spacing error 0.03 degree without mismatch, 3.51 degrees worst of 20 samples at ss_hot; duty within 1.43%
       of 50%; divides to 11 GHz input at ss_hot (scratch run)
     - 12.39 mW, budget 12.5
   * - tspc_div16 (tspc)
     - first stage toggles to 6 GHz (4.5 GHz at ss_hot); ratios exactly 16 and 32; clk to fb 518 ps
     - 0.17 mW, budget 1.0
   * - pfd (pfd)
     - reset pulse 375 ps (489 at ss_hot, 304 at ff_cold); no dead zone; gain error 1.31% (1.51% at ff_cold);
       pd_wide reads 1 with fb 2 ns late or early and 0 at 0 and 100 ps
     - 0.26 mW
   * - cp, loop_filter (pump)
     - up and dn currents 317.6 and 319.2 uA at vdd/2 (0.75% apart); static phase error -6.0, +2.1 and +3.6 ps at
       0.45 V, vdd/2 and vdd - 0.45 V (-8.1, +3.4, +19.1 at ss_hot; -5.9, -8.8, -7.3 at ff_cold); worst of 10
       mismatch samples 26.7 ps (37.9 at ss_hot, 25.3 at ff_cold), every sample run to its end; K_VCO measured in the
       run 141.5 MHz/V in band 7 (120.9 at ss_hot, 154.2 at ff_cold); spur -88.2 dBc (-83.8, -76.2)
     - about 1.4 mW (estimated from the static currents), budget 2.0 with the pfd
   * - bias (bias)
     - unit current 49.9 uA (49.7 at ss_hot, 52.2 at ff_cold); vb_osc 675 mV; starts from a 10 us supply ramp and
       from enable at every corner
     - 0.41 mW, budget 0.3

Temperature drift
-----------------

The ``vco_drift`` bench holds the band that its own tuning search picks for 3.9, 4.0 and 4.1 GHz at each corner and
reads the oscillator at vctrl = vdd/2 at -40 and 125 C (sign-off run, schematic). The frequency falls as the die
warms. Reach is the smaller of the least K_VCO of the three bands at vdd/2 times the distance from vdd/2 to the edge
of the pump window, and the measured reach to that edge. The residual is half the largest step plus one count
(7.8 MHz), and the margin is reach less residual less the largest drift. The project's row drift_margin holds it at
3 MHz or more.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands (3.9, 4.0, 4.1 GHz)
     - Drift, -40 to 125 C
     - Least K_VCO at vdd/2
     - Reach (by K_VCO, measured)
     - Residual
     - Margin
   * - tt
     - 10, 7, 3
     - -15.8, -13.5, -10.2 MHz
     - 132.8 MHz/V
     - 59.8, 50.3 MHz
     - 25.3 MHz
     - 9.2 MHz
   * - ss_hot
     - 6, 3, 0
     - -10.3, -7.0, -3.8 MHz
     - 111.0 MHz/V
     - 45.0, 42.2 MHz
     - 27.3 MHz
     - 4.6 MHz
   * - ff_cold
     - 15, 11, 7
     - -20.6, -18.5, -16.1 MHz
     - 142.1 MHz/V
     - 70.3, 59.5 MHz
     - 23.6 MHz
     - 15.3 MHz

Loop model
----------

The model bench fits the edge-by-edge model at its corner from short runs of the blocks (16 band points at vdd/2,
and the window's two ends in the bands that the reference range uses, which are the bands within one band step of
3.9 to 4.1 GHz at vdd/2, bands 3 to 10 at tt; the pump's currents over the window, the PFD's reset delay and the
filter by .ac). A band measured at vdd/2 alone takes the tuning shape of the nearest band measured at three points,
and a lock run that ends in such a band fails the bench. The bench then runs pll_ctrl on the model through cocotb
from reset at both ends of the reference range and four positions across the band step at 4.0 GHz. Bandwidth and
peaking come from the linear loop at the lowest and highest K_VCO of those lock points. Figures are from the
sign-off run (model); to the digits given they match the sign-off run at commit 3b7ecfb, whose bench measured all
48 oscillator points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock time, worst of 6 runs
     - Bandwidth
     - Peaking
     - K_VCO at the lock points
     - Fitted R1, C1, C2, R3, C3
   * - tt
     - 22.8 us (121.875 MHz)
     - 3.02 to 3.36 MHz
     - 1.38 dB
     - 115.6 to 130.8 MHz/V
     - 11.46 kohm, 45.2 pF, 1.15 pF, 2.26 kohm, 2.19 pF
   * - ss_hot
     - 26.5 us (128.125 MHz, end code 0)
     - 2.69 to 2.92 MHz
     - 1.34 dB
     - 110.0 to 121.3 MHz/V
     - 13.69 kohm, 50.6 pF, 1.30 pF, 2.67 kohm, 2.22 pF
   * - ff_cold
     - 22.0 us (121.875 MHz)
     - 3.43 to 3.88 MHz
     - 1.57 dB
     - 125.0 to 143.6 MHz/V
     - 9.57 kohm, 40.1 pF, 1.02 pF, 1.91 kohm, 2.30 pF

With the pump's reference resistor at half its length, which doubles Icp, the linear loop gives 2.25 to 2.98 dB of
peaking over the corners (model/linear.py with each corner's fit, not a sign-off run), and the sign-off's fault run
fault_circuit_model shows the peaking row failing.

A dead pump cannot hold lock_stable once the oscillator is more than about 0.27 MHz from the target at tt (0.33 MHz
at ss_hot, 0.24 MHz at ff_cold). That is twice the sampler's window (the reset delay plus 250 ps) slipped over 1088
clk_ctrl cycles, worked out by hand from the reset delays above and not simulated.

Jitter budget
-------------

The random jitter of one phase, integrated from 10 kHz to 62.5 MHz, is budgeted as below. These are budgets, not
estimates: the estimate from simulated sensitivities and device noise needs the oscillator's impulse sensitivity
function and the .noise runs of the pump, filter and dividers, which are not built yet (see ``signoff/pending``). No jitter figure is quoted from a
noiseless transient run.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (ps rms)
   * - oscillator
     - 0.5
   * - charge pump
     - 0.1
   * - R1 and R3
     - 0.1
   * - dividers and buffers
     - 0.1
   * - specification's limit
     - 1.5

Area
----

No block is drawn yet, so no area is reported. The transformer is a coupled pi model and is never drawn in this
IP.

Changes from the published 28 nm design
---------------------------------------

The oscillator follows A Compact 0.2-0.3-V Inverse-Class-F23 Oscillator for Low 1/f3 Noise Over Wide Tuning Range
(IEEE Journal of Solid-State Circuits, 2022). Its changes are listed here with their reasons.

.. list-table::
   :header-rows: 1

   * - Published design (section)
     - This design
     - Reason
   * - 2.02 to 2.87 GHz DCO (section V)
     - 3.69 to 4.29 GHz VCO at tt, divided by 2 to the lanes
     - the lanes need four phases at 1.95 to 2.05 GHz, which a divide-by-2 makes
   * - 0.2 to 0.3 V supply (section V)
     - 0.6 V oscillator rail
     - SKY130 thresholds need the headroom
   * - gate bias lowered to 0.62 V (section II-B)
     - gate centre tap at about 0.66 V from a replica of the pair
     - an nfet_01v8_lvt gives almost no current at the planned 0.45 V, and the replica makes the pair's current
       follow the constant-gm reference over corners
   * - 0.75 mW core
     - about 5.0 mW core at tt
     - a small-signal start-up gain of 3 at ss_hot in the lowest band needs w = 200 um at 2 mA a device
   * - coarse, medium and 9-bit fine switched-capacitor banks (section IV)
     - 4-bit MIM bank on the gates and three AC-coupled varactor slices
     - the loop is an analog charge-pump loop; the kit varactor's C-V step would fall below the pump window with its
       gate on the drains, so the slices are coupled through MIM and biased from a ladder
   * - drawn 2:3 transformer of 350 x 350 um with Q above 12 (section II-A)
     - coupled pi model: halves of 0.30 and 0.675 nH, k_DM 0.83, k_CM 0.48, Q_p 11, Q_s 12
     - the transformer stays a model outside any drawn block
   * - frequency from the paper's equation 3
     - bands placed from simulation of the coupled model
     - equation 3 reads about 3% low against the coupled model here

CPU time
--------

Every bench prints its own CPU time (cpu_s) and ``.ci/run`` sums them at its end with ``tools/cpu_table.py``. The
table below is from the sign-off run at commit bab51c7 on 8 cores, faults included. In that run the pump's worst
run took 0.36 of its 8-minute time-out, so the time-out is now 10 minutes; every other time-out is at least three
times the worst CPU time seen here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum (s)
     - Worst run (s)
     - Time-out (s)
   * - vco_tune
     - 3
     - 1001
     - 387
     - 1500
   * - vco_drift
     - 3
     - 821
     - 315
     - 1800
   * - pump (3 nominal runs, 30 samples)
     - 33
     - 2230
     - 174
     - 600 (480 in that run)
   * - quad (20 samples at ss_hot)
     - 20
     - 194
     - 13
     - 1800
   * - model
     - 3
     - 920
     - 385
     - 1500
   * - loop
     - 3
     - 2420
     - 847
     - 3300
   * - logic, reset, bias
     - 5
     - 119
     - 117
     - 480 (logic)
   * - faults: fault_circuit (bias), fault_circuit_model (model), fault_logic (logic)
     - 7
     - 867
     - 327
     - as their benches
   * - sum
     -
     - 8572 from the rounded rows (142.9 CPU-minutes printed)
     -
     -

Open items
----------

What is not met or not built yet stands in ``signoff/pending``, each with its reason, and CI prints it.
