Datasheet: 4 GHz LC clock PLL for SKY130
=========================================

The PLL multiplies a 121.875 to 128.125 MHz reference by 32 in an inverse-class-F23 LC oscillator and delivers four
quadrature phases at 1.95 to 2.05 GHz, each driving 50 fF of lane load. It runs from vdd = 1.8 V and an oscillator
rail vosc = 0.6 V, each within 5%, over -40 to 125 C, on the SKY130 kit (sky130A).

Every figure below names the run that made it and says whether it comes from the schematic, the model or an
extracted layout. Nothing is drawn yet, so every figure is from the schematic, with estimated wire loads.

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

The PFD is two kit flip-flops with a delayed reset. Its complementary outputs drive a cascoded current-steering pump
of 320 uA whose current is set by a V/R reference (a fraction of vdd across a res_high_po resistor of the same kind as
R1), so that Icp R1 tracks over corners. A unity-gain buffer holds the dump node at vcp. The third-order filter is
R1 = 14 kohm and C1 = 36 pF in series with C2 = 0.9 pF from vcp, then R3 = 2.66 kohm to vctrl, where the
oscillator's own capacitance (the varactors and a 1 pF MIM that keeps their wells quiet, 1.88 pF at tt) is C3. The PFD also divides the reference by 2 for the controller (clk_ctrl) and samples
up with a delayed reference and dn with an equally delayed feedback clock, so that a phase error wider than the reset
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

RESULTS_TABLE

Block figures
-------------

BLOCK_TABLE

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
