Datasheet: 4 GHz LC clock PLL for SKY130
=========================================

The PLL multiplies a 121.875 to 128.125 MHz reference by 32 in an inverse-class-F23 LC oscillator and delivers four
quadrature phases at 1.95 to 2.05 GHz, each driving 50 fF of lane load. It runs from vdd = 1.8 V and an oscillator
rail vosc = 0.6 V, each within 5%, over -40 to 125 C, on the SKY130 kit (sky130A).

Every figure below names the run that made it and says whether it comes from the schematic, the model or an
extracted layout. Nothing is drawn yet, so every circuit figure is from the schematic, with estimated wire loads.
The sign-off run named below is `.ci/run` on a fresh clone on 8 cores at commit 3c6ff27.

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

The block benches print these figures at tt unless a corner is named. Each comes from ``signoff sim signoff/pll.toml
BENCH --corner CORNER`` on the schematic, run while the blocks were designed; the power budget is the plan's.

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
     - bands 3.728 to 4.244 GHz, steps 26.0 to 32.5 MHz; K_VCO 72 to 102 MHz/V over the window (1.41 times),
       85 MHz/V at 4.0 GHz; start-up gain 4.85 (3.62 at ss_hot); 1.88 pF on vctrl; 4.0 GHz in band 7 at
       vctrl 1.04 V
     - 4.80 mW on vosc, budget 2.0
   * - quad_gen (quad)
     - spacing error 0.03 degree without mismatch, 3.51 degrees worst of 20 samples at ss_hot; duty within 1.43%
       of 50%; divides to 11 GHz input at ss_hot (scratch run)
     - 12.39 mW, budget 12.5
   * - tspc_div16 (tspc)
     - first stage toggles to 6 GHz (4.5 GHz at ss_hot); ratios exactly 16 and 32; clk to fb 518 ps
     - 0.17 mW, budget 1.0
   * - pfd (pfd)
     - reset pulse 347 ps (476 at ss_hot, 262 at ff_cold); no dead zone down to 2 ps; up to dn skew 3.7 ps;
       pd_wide reads 1 with fb 2 ns late or early and 0 at 0 and 100 ps
     - 0.14 mW
   * - cp, loop_filter (pump)
     - up and dn currents 317.6 and 319.2 uA at vdd/2 (0.75% apart); static phase error 8.0 ps (11.7 ps at ff_cold);
       Icp R1 moves -4.7% at ss_hot and +4.0% at ff_cold
     - about 1.4 mW (estimated from the static currents), budget 2.0 with the pfd
   * - bias (bias)
     - unit current 49.9 uA (49.7 at ss_hot, 52.2 at ff_cold); vb_osc 675 mV; starts from a 10 us supply ramp and
       from enable at every corner
     - 0.41 mW, budget 0.3

Temperature drift
-----------------

The ``vco_drift`` bench holds the band that the tuning search picks for 3.9, 4.0 and 4.1 GHz at each corner and reads
the oscillator at vctrl = vdd/2 at -40 and 125 C (schematic, one run a corner). The frequency falls as the die warms.
Reach is the smallest K_VCO of the three bands at vdd/2 times the distance from vdd/2 to the edge of the pump window
(vdd/2 - 0.45 V), and margin is reach less the drift and the 25 MHz search residual of the plan.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands (3.9, 4.0, 4.1 GHz)
     - Drift, -40 to 125 C
     - Least K_VCO at vdd/2
     - Reach
     - Least margin
   * - tt
     - 10, 7, 3
     - -12.7, -10.7, -7.9 MHz
     - 88.1 MHz/V
     - 39.6 MHz
     - 1.9 MHz (band 10)
   * - ss_hot
     - 5, 2, 0
     - -7.0, -4.2, -2.2 MHz
     - 76.1 MHz/V
     - 30.8 MHz
     - -1.2 MHz (band 5), missed
   * - ff_cold
     - 15, 12, 8
     - -16.7, -15.2, -13.1 MHz
     - 95.6 MHz/V
     - 47.3 MHz
     - 5.6 MHz (band 15)

The miss at ss_hot stands in ``signoff/pending`` (oscillator_drift).

Jitter budget
-------------

The random jitter of one phase, integrated from 10 kHz to 62.5 MHz, is budgeted as below. These are budgets, not
estimates: the estimate from simulated sensitivities and device noise needs the loop model and the oscillator's
impulse sensitivity function, and neither is built yet (see ``signoff/pending``). No jitter figure is quoted from a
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
     - 3.73 to 4.25 GHz VCO at tt, divided by 2 to the lanes
     - the lanes need four phases at 1.95 to 2.05 GHz, which a divide-by-2 makes
   * - 0.2 to 0.3 V supply (section V)
     - 0.6 V oscillator rail
     - SKY130 thresholds need the headroom
   * - gate bias lowered to 0.62 V (section II-B)
     - gate centre tap at about 0.66 V from a replica of the pair
     - an nfet_01v8_lvt gives almost no current at the planned 0.45 V, and the replica makes the pair's current
       follow the constant-gm reference over corners
   * - 0.75 mW core
     - about 4.9 mW core at tt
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

Open items
----------

What is not met or not built yet stands in ``signoff/pending``, each with its reason, and CI prints it.
