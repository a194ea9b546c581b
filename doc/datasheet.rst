Datasheet: 4 GHz LC clock PLL for SKY130
=========================================

The PLL multiplies a 121.875 to 128.125 MHz reference by 32 in an inverse-class-F23 LC oscillator and delivers four
quadrature phases at 1.95 to 2.05 GHz, each driving 50 fF of lane load. It runs from vdd = 1.8 V and an oscillator
rail vosc = 0.6 V, each within 5%, over -40 to 125 C, on the SKY130 kit (sky130A).

Every figure below names the run that made it and says whether it comes from the schematic, the model or an
extracted layout. quad_gen is drawn, and every bench that holds it simulates its extraction. The other blocks are
schematics with estimated wire loads; the kit's standard cells inside them are simulated from the kit's netlists,
without junction or wiring capacitance. Older sign-off runs named below are `.ci/run` on a fresh clone on 8 cores at
the commit given; the current figures of every row are in the results table of ``README.md``.

The controller pll_ctrl, its ports, registers and sequences are described in ``doc/pll_ctrl.rst``. Its force_en
output drives the force input below (force is a reserved word in SystemVerilog).

Operation
---------

A cross-coupled nfet_01v8_lvt pair (w = 200 um each) sits on a 2:3 step-up transformer. The primary carries the
drains and its centre tap is on vosc. The secondary is cross-connected to the gates and its centre tap is on vb_osc,
which a replica of the pair in the bias block sets to about 0.66 V at tt, so the pair's current (2 mA a device at tt)
follows the constant-gm reference. The transformer's tight differential and common-mode coupling (k_DM 0.83, k_CM
0.48) presents low impedances at the second and third harmonics. A 4-bit binary MIM bank with nfet switches on the
gate nodes selects one of 16 bands (code 0 is the highest frequency), and three varactor slices tune within a band.
Each slice's gates are AC-coupled to the drains through MIM of 11 times the varactor's largest capacitance and fed
from a tap of a resistor ladder on vdd through xhigh_po resistors. A step of vctrl therefore reaches the oscillator
at about 0.93 to 0.95 of its final value at once and the rest with a time constant of 1.1 to 1.7 us, far below the
loop's crossover. The slices' wells meet on a node of their own, decoupled by 1 pF and fed from vctrl through
1 kohm, so raising vctrl raises the frequency while the tank's common mode at twice its frequency stays off vctrl.

The drains are AC-coupled into a CML divide-by-2 whose master and slave latches give I and Q at half the oscillator
frequency. Four identical CML-to-CMOS buffers drive ph0, ph90, ph180 and ph270. Each has a CML input stage, then two
inverters that are AC-coupled and biased at their own threshold, so that their offsets drop out of the edge timing,
then the output inverter and a small tap inverter. The tap of the ph0 buffer clocks a TSPC divide-by-16, and the taps
of the others drive copies of its clock input, so every divider output and every phase carries the same load. The
divide-by-16 returns the feedback clock fb at the reference frequency and a counting tap fb_half at half of it.

ref and fb enter the PFD through the same four-stage receiver. Its first stage (an lvt pfet of 4 um at l = 0.35
and an nfet of 12 um at l = 0.25) drives a small second stage, so it switches close to its own threshold even on a
slow edge, and that threshold sits 91 to 98 mV under vdd/2 at every corner, which cancels most of the overdrive that
its load still needs. The delay from the pin to the flip-flops then moves by 4.3 ps at tt (8.9 at ss_hot, 4.2 at
ff_cold) between a 100 and a 400 ps edge, where the two small inverters before it moved by 64 ps at tt (hand runs of
the receiver alone, schematic). fb from the divider rises in 294 ps at tt (344 at ss_hot, 277 at ff_cold) into
this receiver, inside the range stated for ref. The PFD is two hand-drawn flip-flops with a delayed reset, and its
outputs are buffered by inv_4 and inv_8 cells so that the up and dn paths to the pump switches match. Its complementary outputs drive a cascoded current-steering pump
of 320 uA whose current is set by a V/R reference (a fraction of vdd across a res_high_po resistor of the same kind as
R1), so that Icp R1 tracks over corners. A unity-gain buffer holds the dump node at vcp. While force is high, two 6 kohm legs switched at their outer
ends hold vcp at vdd/2 and an lvt nfet in the filter bypasses R1, so C1 charges from 0 V with a time constant of
0.22 us at tt (0.29 at ss_hot, 0.16 at ff_cold, design runs of the pump and filter, schematic). The third-order
filter is
R1 = 10.5 kohm and C1 = 65 pF in series with C2 = 0.4 pF from vcp, then R3 = 1 kohm to vctrl with C3 = 0.5 pF. The
wells' feed resistor and the 2.4 pF on the wells' node (their MIM, the varactors and the nwell junction) add a
fourth pole near 65 MHz. The PFD also divides the reference by 2 for the controller (clk_ctrl) and samples up with a
delayed reference and dn with an equally delayed feedback clock, so that a phase error beyond the sampling delay
(block figures) reads as pd_wide in either direction.

If the reference stops, a watchdog clocked by fb_half clears lock and lock_stable and sets lol within 42 reference
periods of the last reference edge (345 ns at 121.875 MHz, 328 ns at 128.125 MHz). When the reference returns, lol
stays set and, with auto_relock, the band search runs again and the loop relocks.

With bias_en low every current source is off and every analog stage rests at a rail. The buffers' self-biased
inverters lose their path to vss through a foot and their outputs are parked at vdd, quad_gen's clock reference
loses its path to vss, and the TSPC stages' dynamic nodes are parked. The varactor ladder stays on (10 uA), so its
taps and the varactor gates stay where they run and the first search window after standby reads the settled
oscillator: with the ladder switched off, the gates rose to vdd and the first window read 0.5 to 0.6 count low. The
force divider draws nothing outside the start. The pump's vdd/4 reference divider (about 22 uA) still runs, and the
PFD's flip-flops still hold their state dynamically once the clocks stop, so the off current is not yet guaranteed
(``signoff/pending``, off_current).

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
     - reference clock, 121.875 to 128.125 MHz, 0 to vdd, 20 to 80% rise of 100 to 400 ps from 50 ohm
   * - band0 to band3
     - input
     - band code, 0 is the highest band
   * - force
     - input
     - holds vcp at vdd/2 and bypasses R1 during the start and the band search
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
     - phase error beyond the sampling delay (block figures), at the last sample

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
     - bands 3.695 to 4.291 GHz (3.565 to 4.181 at ss_hot, 3.823 to 4.403 at ff_cold), steps 28.2 to 34.9 MHz
       (39.1 at ss_hot); K_VCO 118 to 143 MHz/V over the window and the used bands (1.21 times; 105 to 133 at
       ss_hot, 116 to 157 at ff_cold), 131 MHz/V at vdd/2 in band 7; start-up gain 4.76 (3.47 at ss_hot); 2.38 pF
       on vctrl through the wells' feed; 4.0 GHz in band 7 at vctrl 0.99 V (the tuning deck); vctrl's swing at
       twice the oscillator's frequency 6.0 mV in the loop (2.9 at ss_hot, 10.2 at ff_cold); each point read from
       the settling fixture, within 0.22 MHz of 0.5 to 1 us runs at the rows' worst points (``.ci/run`` at commit
       138da0b and ``make settle-runs``)
     - 5.06 mW on vosc, budget 2.0
   * - quad_gen (quad)
     - extracted layout: spacing error 0.38 degree without mismatch (0.40 at ss_hot, 0.30 at ff_cold), 3.32
       degrees worst of 20 samples at ss_hot (3.40 on Magic's own finger-by-finger netlist); duty within 1.19% of
       50% (1.30% at ss_hot, 1.26% at ff_cold); 20 to 80% edges into 50 fF rise in 81.3 ps and fall in 52.5 ps
       (94.3 and 71.1 at ss_hot, 71.2 and 42.0 at ff_cold) (``signoff run signoff/quad_gen.toml`` at commit e6f86ef
       and the quadrature row of ``signoff sim signoff/pll.toml quad --corner ss_hot``, 4.1 GHz input); on the
       schematic before the layout, 0.03 degree nominal, 3.40 degrees of 20 samples, 76.5 and 49.8 ps edges
     - 10.84 mW at a 4.1 GHz input (9.71 at ss_hot, 12.46 at ff_cold), extracted, budget 10; 9.74 mW on the
       schematic before the inverters were doubled
   * - tspc_div16 (tspc)
     - first stage toggles to 6 GHz (4.5 GHz at ss_hot); ratios exactly 16 and 32; clk to fb 518 ps
     - 0.17 mW, budget 1.0
   * - pfd (pfd)
     - reset pulse 375 ps (489 at ss_hot, 304 at ff_cold); no dead zone; gain error 1.31% (1.51% at ff_cold);
       pd_wide reads 1 with fb 2 ns late or early and 0 at 0 and 100 ps; the model bench bisects its threshold at
       535 ps late and 545 ps early (545 at ss_hot, 385 at ff_cold, sign-off run at commit cb8cb89). These
       thresholds are from the kit's standard-cell netlists, which carry no junction or wiring capacitance; the delay
       cells' layout parasitics make the threshold on silicon wider. The reset
       pulse and pd_wide figures before it are from the old input inverters, and the bench's own ref and fb edges
       (kit inverters, about 60 ps) now lie below the stated range, so its skew reads -9.6 ps at tt (a run outside
       CI on the receivers)
     - 0.26 mW
   * - cp, loop_filter (pump)
     - up and dn currents 317.6 and 319.2 uA at vdd/2 (0.5% apart); static phase error with the fast stated ref edge
       -12.5, -3.3 and -2.1 ps at 0.45 V, vdd/2 and vdd - 0.45 V (-23.0, -9.7, +10.0 at ss_hot; -4.0, -7.8, -6.1 at
       ff_cold), worst with the slow edge -8.2 ps (+19.0 at ss_hot, -11.4 at ff_cold); worst of 10 mismatch samples
       24.7 ps (35.7 at ss_hot, 21.6 at ff_cold), every sample run to its end; K_VCO measured in the run 133.5 MHz/V
       in band 7 (129.6 at ss_hot in band 3, 146.6 at ff_cold in band 11); spur -75.8 dBc (-72.8, -72.6); sign-off
       run at commit cb8cb89
     - about 1.4 mW (estimated from the static currents), budget 2.0 with the pfd
   * - bias (bias, restart)
     - unit current 49.9 uA (49.7 at ss_hot, 52.2 at ff_cold); vb_osc 675 mV; starts from a 10 us supply ramp and
       from enable at every corner; after bias_en is low for 100 ns, the tank's swing is within 10% of its final
       value 0.124 us after bias_en rises and vb_osc within 1% after 0.182 us (0.149 and 0.238 us at ss_hot, 0.099
       and 0.170 us at ff_cold), because the filter's bypass fires after any off time (bias, oscillator and filter,
       ``signoff sim`` at commit 1b1f574); with quad_gen and the lane loads on the tank, hand runs at commit
       4e4bcb3, whose timer reset was an added device of twice the width, read within 6 ns of that commit's bench
       at tt, ss_hot, ff_cold and ss_cold
     - 0.41 mW, budget 0.3

Pump mismatch run
-----------------

The pump's static phase error was run once on 50 mismatch samples at ss_hot, outside CI, with
``signoff sim signoff/pll.toml pump --corner ss_hot --samples 50 -j 3`` at commit 52890f7 (schematic, the same pump
as the sign-off run). Each sample reads the error at 0.45 V, vdd/2 and vdd - 0.45 V and reports the largest. Sample
49 gave no figure, because the bench's secant search on the reference offset lost the net charge's sign at one of the
three points, so the statistics are of 49 samples.

.. list-table::
   :header-rows: 1

   * - Point of the window
     - Mean (ps)
     - Sigma (ps)
     - Range (ps)
   * - vdd - 0.45 V (the top)
     - 18.0
     - 13.0
     - -8.9 to 45.5
   * - vdd/2
     - 1.2
     - 11.6
     - -23.4 to 25.6
   * - 0.45 V
     - -11.0
     - 13.4
     - -37.3 to 15.3
   * - largest of the three, magnitude
     - 25.6
     - 7.2
     - 14.6 to 45.5

Three of the 49 samples exceed the specification's 40 ps (45.5 ps worst, sample 50, at the window's top) and twelve
exceed 30 ps. The first ten samples, which the sign-off's mismatch row ran then, read 37.9 ps at worst. That run
drove both inputs through equal kit inverters. With the PFD's receivers and the stated ref edges the row's ten
samples read 35.7 ps at ss_hot at commit cb8cb89 and 56.6 ps at commit ec5c979, whose pump bench had one more
flip-flop in its fb fixture. Every instance takes its draw in the deck's order, so the ten samples move with any
change ahead of the pump, and the 50-sample run has not been repeated on the receivers (``signoff/pending``,
static_error_spread). The pump's
headroom at the top of the window is still pending (``signoff/pending``, pump_headroom).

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
     - 10, 7, 4
     - -15.1, -12.6, -10.1 MHz
     - 124.3 MHz/V
     - 55.9, 55.3 MHz
     - 25.5 MHz
     - 14.7 MHz
   * - ss_hot
     - 6, 4, 1
     - -9.2, -7.0, -3.3 MHz
     - 119.7 MHz/V
     - 48.5, 45.7 MHz
     - 27.5 MHz
     - 9.0 MHz
   * - ff_cold
     - 15, 11, 8
     - -19.4, -17.2, -15.4 MHz
     - 135.8 MHz/V
     - 67.2, 62.0 MHz
     - 23.7 MHz
     - 18.9 MHz

Loop model
----------

The model bench fits the edge-by-edge model at its corner from short runs of the blocks: 16 band points at vdd/2 and
the window's two ends in the bands that the reference range uses (the bands within one band step of 3.9 to 4.1 GHz
at vdd/2), the pump's currents over the window, the PFD's reset delay, the fourth-order filter by .ac with a probe on
the wells' node, the dividers' delay from the oscillator to fb (quad_gen and tspc_div16 driven at 4 GHz through
100 ohm a side), and the pd_wide threshold of each sign, bisected to 10 ps in a PFD run. The oscillator's slow gain
comes from an .ac from vctrl to each slice's varactor voltage at each lock point, weighted by each slice's share of
K_VCO, which a short run measures by moving one slice's gate bias 20 mV at a time. That .ac is taken at the DC
operating point, while under oscillation each varactor sees about 1.3 V peak to peak. The bench then runs pll_ctrl
on the model through cocotb from reset at both ends of the reference range and four positions across the band step
at 4.0 GHz.

Bandwidth and peaking are judged on 13 points across the pump window in every band the reference range uses, with
the pump's current and K_VCO at each point and the filter fitted at the nearest lock point. The linear loop includes
the doublet, the PFD's sampling as half a reference period of delay and the dividers' measured delay. Figures are
from the ``.ci/run`` at commit 138da0b (model). Lock from reset starts where standby leaves the IP, with C1, vcp,
vctrl and the wells at 0 V and the varactor gates on their taps, and the model forces the filter through the force
divider and R1's bypass as built. The dividers' delay now includes the PFD's receivers, since the model's PFD decks
drive fb through a copy of the divider's output stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock time, worst of 6 runs
     - Bandwidth over the window
     - Peaking over the window
     - K_VCO at the lock points
     - Immediate fraction, time constant
     - pd_wide threshold, late and early
     - Dividers' delay
   * - tt
     - 23.4 us (121.875 MHz)
     - 2.87 to 3.49 MHz
     - 1.29 dB
     - 123.3 to 140.8 MHz/V
     - 0.940, 1363 ns
     - 535 ps, 545 ps
     - 765 ps
   * - ss_hot
     - 27.0 us (128.125 MHz)
     - 2.46 to 2.96 MHz
     - 1.28 dB
     - 112.3 to 128.0 MHz/V
     - 0.955, 1764 ns
     - 525 ps, 545 ps
     - 995 ps
   * - ff_cold
     - 22.3 us (121.875 MHz)
     - 2.96 to 4.05 MHz
     - 1.45 dB
     - 130.0 to 148.8 MHz/V
     - 0.920, 1075 ns
     - 385 ps, 385 ps
     - 592 ps

The pd_wide thresholds in the table are from the kit's standard-cell netlists, which carry no junction or wiring
capacitance; the delay cells' layout parasitics make the threshold on silicon wider.

The immediate fraction and time constant are the smallest fraction over the three lock points and the time constant
that goes with it. A transient at tt checks them once (``make gain-step``, tools/gain_step.py, schematic): two 4 us
runs of the oscillator in band 7 with vctrl held at 0.90 V by a source, one stepped by 20 mV at 250 ns, whose
frequency difference over 20-cycle windows gives 2.601 MHz (130 MHz/V) in all, 0.946 of it at once and the rest with
a fitted 1209 ns. The difference reads 2.473 MHz 50 ns after the step, 2.537 MHz after 1 us and 2.598 MHz after 3.7 us. Each
run took about 1960 s of CPU.

The fitted filter at the 4.0 GHz lock point is R1 10.53 kohm, C1 65.1 pF, C2 0.41 pF, R3 1.03 kohm, C3 0.52 pF, R4
1.03 kohm and C4 2.36 pF at tt (12.56 kohm and 72.9 pF for R1 and C1 at ss_hot, 8.82 kohm and 57.7 pF at ff_cold).

With the pump's reference resistor at half its length, which doubles Icp, the sign-off's fault run fault_circuit_model
shows the peaking row failing.

The transistor loop's static offset is compared with the pump bench's static error at the loop's own lock point
(``pump.phase_error_lock_ps``), with the pump driving the loop filter there, so that vcp's ripple of about 30 mV a
reference cycle and the dump buffer's lag are in both. The straight line through the pump's three held points, used
before, read 9 ps high at ss_hot, where the error bends towards the window's top. Figures from the ``.ci/run`` at
commit 138da0b (loop on the schematic with the extracted quad_gen, pump on the schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock vctrl
     - Loop static offset
     - Pump at the lock point, into the filter
     - Difference (at most 10 ps)
     - Model's static offset
   * - tt
     - 1.0338 V
     - -4.6 ps
     - -7.8 ps
     - 3.3 ps
     - -4.4 ps
   * - ss_hot
     - 1.1001 V
     - -11.8 ps
     - -16.6 ps
     - 4.8 ps
     - -6.1 ps
   * - ff_cold
     - 1.0483 V
     - -6.4 ps
     - -9.3 ps
     - 2.9 ps
     - -4.0 ps

The model's reset charge comes from a pump held at the lock point, so it does not see the ripple's share, which is
most of what separates its static offset from the loop's at ss_hot.

A dead pump cannot hold lock_stable once the oscillator is more than about 0.26 MHz from the target at ss_hot
(0.26 MHz at tt, 0.19 MHz at ff_cold). That is twice the measured pd_wide threshold slipped over 1088 clk_ctrl cycles
at the top of the reference range, where an offset slips slowest, worked out from the model bench's thresholds and
not simulated. The logic bench's dead-pump cases read pd_wide through a 555 ps threshold, the widest measured with
the PFD's old input inverters, which is wider than the 545 ps measured now.

Jitter budget
-------------

Random jitter and phase noise are estimates from simulated sensitivities and device noise, not measurements of a
transient. The oscillator's impulse sensitivity function comes from 32 charge kicks of 20 fC at d_p, 24 of them in
the half cycle where the pair conducts, each read three cycles later against an unkicked twin run at 200 steps a
cycle. The pair's drain noise comes from .noise at 128 bias points of one settled cycle, each point a copy of the
pair's device in one deck, and the tank's differential noise is read with the drains held (Hajimiri and Lee, "A
General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC, 1998, sections on the ISF and on 1/f3
upconversion). The tank's common mode enters through the even part of the ISF, which a kick of both drains at once
confirms within 5.9% of its largest value. The slow nodes (vb_osc through its 240 kohm filter, and each varactor
slice's feeds with their ladder tap) add K^2 S_v / f^2, with each node's frequency per volt read from a run that
starts it 20 mV higher. Read from half of the bias points or from half of the kicks, the pair's 1/f3 corner moves by
under 1% and 10 to 16%. Halving the kick charge moves the ISF by at most 3.8% of its largest value (make
vco-pn-linearity).

The pump's current noise comes from .noise with up and dn both on at each lock point's vctrl, weighted by the reset
pulse over the reference period, and the filter resistors' from 4kTR through their transfer to the wells. The
dividers and buffers add the .noise of ph0's CML divider, the buffer's input pair and its first inverter at their
switching points, divided by the edge's slew. The drive and output inverters, the tap, the TSPC's stages and fb's
driver are not counted (``signoff/pending``, divider_noise_points), nor are the other phases' buffers, the supplies
and the PFD's gates. The model bench takes each source
through the loop's transfer functions and integrates one phase from 10 kHz to 62.5 MHz at every lock point.

By source, at the worst lock point of each corner (model bench in the ``.ci/run`` at commit 138da0b, with the
dividers' part from the ``.ci/run`` at commit e238775, whose three switching points the bench holds again; the total at
ss_hot from a signoff sim run after that, at tt and ff_cold the root sum of the parts; schematic with the extracted
quad_gen, estimates):

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (ps rms)
     - tt
     - ss_hot
     - ff_cold
   * - oscillator
     - 0.5
     - 0.050
     - 0.085
     - 0.036
   * - charge pump
     - 0.1
     - 0.589
     - 0.694
     - 0.510
   * - R1, R3 and R4
     - 0.1
     - 0.066
     - 0.082
     - 0.053
   * - dividers and buffers (ph0's CML divider, the buffer's input pair and first inverter only)
     - 0.1
     - 0.111
     - 0.125
     - 0.096
   * - total (random_jitter, at most 1.5)
     -
     - 0.605
     - 0.714
     - 0.523

The pump takes five to seven times its budget, since its current sources are at l = 1 um and the reset pulse (375,
490 and 304 ps) sets its duty. A deck that held all 16 stages from ph0's divider to fb read 0.201, 0.280 and
0.165 ps for the dividers (signoff sim at commit 8e635fd), most of it on fb's path, but it was withdrawn after it hung
under a fault (``doc/failures.rst``), so the later stages are not in the figure. The loop's
high-pass keeps the oscillator well inside its budget although vb_osc's noise dominates its phase noise.
``doc/phase_noise.png`` shows one phase's phase noise by source at tt with the integration band (make
phase-noise-plot, drawn before the slow nodes and the later divider stages were added).

Oscillator phase noise in the band each corner locks in at 4.0 GHz (vco_pn in the ``.ci/run`` at commit 138da0b,
schematic with the extracted quad_gen, estimates):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - L at 10 kHz and 1 MHz (dBc/Hz)
     - FoM (dB, at most -170)
     - 1/f3 corner (kHz, at most 1000), the pair's alone
     - vb_osc's share at 1 MHz
     - Power (mW)
   * - tt
     - 7
     - -56.1, -122.1
     - -187.0
     - 85.9, 6.4
     - 78%
     - 5.12
   * - ss_hot
     - 4
     - -52.1, -119.0
     - -184.6
     - 62.8, 6.2
     - 83%
     - 4.43
   * - ff_cold
     - 11
     - -59.1, -124.0
     - -188.5
     - 113.9, 36.0
     - 74%
     - 5.58

vb_osc carries the flicker of the constant-gm core's devices and its replica, and 63 nV/rtHz from its filter
resistor, through a 240 kohm and 4 pF filter whose 160 kHz pole passes all of it below the offsets that count
(186 nV/rtHz at 10 kHz at tt), at -90 to -171 MHz/V. Without the slow nodes the same estimate gave -130.7 dBc/Hz at
1 MHz and -195.6 dB at tt, so a quieter gate bias (a lower pole, larger core devices) would gain about 8 dB. The
varactor slices add 1 to 8% at 1 MHz and the tank's common mode -136.3 dBc/Hz at 1 MHz at tt. The corner reads the
same from every other bias point (under 1%), and the pair's own corner moves by 10 to 16% when read from half of the
kicks. Over every band at vdd/2 at tt, with the estimate before the slow nodes (make vco-pn-bands at commit 16127b3),
the FoM ran from -196.6 to -193.0 dB and the pair's corner from 0.5 to 41.8 kHz, both worst in band 15; that sweep
has not been run again.

Crossings
---------

Each block's shortest bench ran once outside CI at the four crossings of ``signoff/crossings.limits.toml``, with
``signoff sim signoff/crossings.toml BENCH --corner C -j 1`` (schematic with the extracted quad_gen). The PFD's arm
keepers (l = 2 um) and the pump's force pfet (hvt, 32 um) were changed after the first runs, which failed at ss_cold
and ff_hot_low. Misses stand in ``signoff/pending`` (crossing_*).

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - vco_tune: fmin, fmax (GHz), overlap
     - 3.583, 4.182, 130%
     - 3.808, 4.391, 338%
     - 3.904 (misses osc_low), 4.477, 213%
     - 3.503, 4.113, 253%
   * - quad: spacing error, nominal
     - 0.58 deg; 9 of 20 mismatch samples give no value (swing under the 80% point)
     - 0.23 deg
     - 0.27 deg
     - 0.37 deg
   * - pump: static error, spur
     - 25.5 ps, -67.5 dBc
     - 23.2 ps, -62.5 dBc
     - 35.6 ps, -69.3 dBc; worst of 10 samples 44.6 ps (misses)
     - 12.4 ps, -76.0 dBc
   * - pfd: reset pulse, dead zone
     - 561 ps, 0
     - 364 ps, 0
     - 491 ps, 0
     - 304 ps, 0
   * - tspc: highest clock
     - 3 GHz
     - 5 GHz
     - 3.5 GHz
     - 5.5 GHz
   * - bias: start-up
     - met
     - met
     - met
     - met
   * - restart after one clk_ctrl cycle and 100 ns off
     - 0.287 and 0.310 us
     - 0.139 and 0.148 us
     - 0.173 and 0.190 us
     - 0.302 and 0.188 us
   * - off: standby current
     - operating point fails
     - 42.96 uA
     - operating point fails
     - 30.24 uA

The vco_tune runs are at commit 401d4e1, the pump, quad samples and off runs at commit 8b51a95, the pfd run at
ss_cold at commit 2c26dd0 and the restart runs at commit 1b1f574.

Area
----

quad_gen is the one drawn block (``doc/quad_gen_layout.png``, drawn by ``make layout-plot``). Its cell is 70.8 by
151.0 um, 10,687 um2 (quad_gen.area_um2 of ``signoff run signoff/quad_gen.toml``, extracted layout), of which the
divider is 1,084 um2 and each of the four buffers 886 um2. It holds its coupling, common-mode and bias decoupling
MIMs (their outlines 939 um2, the 20 by 20 um reference decoupling the largest) and the three tap loads.

The other blocks are not drawn. Their areas below are estimates from ``tools/area_estimate.py``: each device is
counted with the outline that the kit's Magic procedures draw for it with its guard ring (the same cells that
quad_gen places), and the sky130_fd_sc_hd cells with their LEF size. Wiring and spacing between devices are not
counted, so a drawn block will be larger. On quad_gen the same count gives 3,420 um2 against 10,687 drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - MIM (um2)
     - Resistors (um2)
     - Transistors (um2)
     - Standard cells (um2)
     - Devices in all (um2)
   * - vco (bank, varactor slices, ladder, pair)
     - 13,704
     - 3,279
     - 492
     - 15
     - 17,491
   * - loop_filter
     - 34,781
     - 114
     - 0
     - 0
     - 34,895
   * - bias
     - 8,298
     - 1,300
     - 425
     - 4
     - 10,026
   * - cp
     - 260
     - 1,125
     - 3,552
     - 33
     - 4,969
   * - pfd
     - 0
     - 0
     - 359
     - 302
     - 661
   * - tspc_div16
     - 0
     - 0
     - 270
     - 31
     - 301

The transformer is a coupled pi model and is never drawn in this IP. Its footprint is estimated from its secondary,
2.0 nH end to end (two halves of 0.675 nH coupled by 0.48), as an octagonal coil of 3 turns, 6 um wide at 2 um
spacing, by the modified Wheeler expression of Simple Accurate Expressions for Planar Spiral Inductances (IEEE
Journal of Solid-State Circuits, 1999, section II.A): 149 um across, about 22,200 um2. The primary (0.89 nH, 2
turns) needs 127 um and is stacked in the same footprint. The turns, width and spacing are assumed, not designed.
With the drawn quad_gen, the IP's devices and the transformer come to about 100,000 um2 (0.1 mm2) before the wiring
of the undrawn blocks.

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
     - 3.70 to 4.31 GHz VCO at tt, divided by 2 to the lanes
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
       gate on the drains, so the slices are coupled through MIM and biased from a ladder, and their wells sit on a
       decoupled node of their own, off the control line
   * - drawn 2:3 transformer of 350 x 350 um with Q above 12 (section II-A)
     - coupled pi model: halves of 0.30 and 0.675 nH, k_DM 0.83, k_CM 0.48, Q_p 11, Q_s 12
     - the transformer stays a model outside any drawn block
   * - frequency from the paper's equation 3
     - bands placed from simulation of the coupled model
     - equation 3 reads about 3% low against the coupled model here

CPU time
--------

Every bench prints its own CPU time (cpu_s) and ``.ci/run`` sums them at its end with ``tools/cpu_table.py``. The
table below is from the sign-off run at commit cb8cb89 on 8 cores, both configurations and every fault included,
which took 167.8 CPU-minutes and about 38 minutes. The time-outs are those of ``signoff/pll.toml`` and
``signoff/quad_gen.toml`` in that run, and the largest share of a time-out was 0.23 (the model bench in
fault_circuit_model).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum (s)
     - Worst run (s)
     - Time-out (s)
   * - vco_tune
     - 3
     - 890
     - 332
     - 1800
   * - vco_drift
     - 3
     - 866
     - 315
     - 1800
   * - pump (3 nominal runs, 30 samples)
     - 33
     - 2119
     - 150
     - 720
   * - quad (20 samples at ss_hot)
     - 20
     - 164
     - 12
     - 1800
   * - model
     - 3
     - 1024
     - 401
     - 1800
   * - loop
     - 3
     - 3370
     - 1171
     - 5700
   * - flow
     - 1
     - 362
     - 362
     - 1800
   * - logic, reset, bias
     - 5
     - 94
     - 92
     - 480 (logic), 1800 (reset, bias)
   * - faults: fault_circuit (bias), fault_circuit_model (model), fault_logic (logic)
     - 7
     - 1155
     - 418
     - as their benches
   * - quad_gen.toml (quad without mismatch)
     - 3
     - 22
     - 8
     - 1800
   * - sum
     -
     - 10066 (167.8 CPU-minutes printed)
     -
     -

Open items
----------

What is not met or not built yet stands in ``signoff/pending``, each with its reason, and CI prints it.
