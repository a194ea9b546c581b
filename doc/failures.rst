Design failures
===============

Each note gives what was seen, its cause and the fix. They are kept in the order in which the blocks were designed.

Sizing tables
-------------

Delay table read two rising crossings
   The transient ran for 1.5 periods of the input, so the second input edge was measured too. The run now stops
   after one period.

pfet gm/ID range stopped at 13.9 to 23.8 /V
   The branch picker started at the largest gm/ID, and the pfet_01v8 model's hump in weak inversion cut the range
   short. The table now takes the falling branch that ends in strong inversion, and stops at the top of the hump
   (about 15 /V at l = 0.15 um).

Bias
----

Oscillator pair did not conduct at the planned gate bias
   The plan put vb_osc at about 0.45 V. An nfet_01v8_lvt of w = 24 um carries about 1.8 uA there, so the pair could
   not start. The gate centre tap now sits at about 0.67 V at tt, and the replica is scaled to the pair.

Core stalled at ss, -40 C, 1.71 V
   The unit current fell to 1.8 uA because pfet_01v8 at l = 1 um needs about 1.3 V of source-gate voltage, which put
   the wide core device into triode. The core mirror is pfet_01v8_lvt.

vb_osc settled in 5 to 9 us
   The 160 kHz filter on vb_osc is far slower than the controller's wait after reset. A timer of res_high_po, MIM and
   a kit nor2 shorts the filter resistor for about 0.5 us after en rises, so vb_osc settles in 0.16 to 0.25 us.

Narrow replica tracked the pair badly
   A 1/40 replica with 2.5 um fingers let the pair current drift over 934 to 1122 uA across corners. A 1/21 replica
   with the pair's 5 um fingers holds 1021 to 1058 uA.

Bias settling read past the end of its window
   With the start-up kick device wired to the wrong node (the circuit fault of the sign-off), vb_osc never settles
   and the bias bench read the time one sample past the end of its 40 us window, which ngspice reports as an error
   at ff_cold. A node still outside its 1% band at the end now reports the whole 20 us window.

Oscillator back late after a short off
   With bias_en low for 100 ns, neither the tank's swing nor vb_osc was back 0.5 us after bias_en rose at tt,
   ss_hot or ff_cold (restart bench, vb_osc at 0.16 to 0.23 V). The bypass timer discharged through its own 400 um
   resistor, so after a short off it was still high when en rose, the bypass did not fire, and vb_osc came back
   through its 240 kohm and 4 pF filter. In a 4.5 us run at ss_hot the swing came back 3.59 us after the rise and
   vb_osc settled after 4.35 us, so a pll_ctrl restart through CTRL opened its first count window (3.1 to 3.3 us
   after the write) with the oscillator still off. The replica's off switch now empties the timer when en falls,
   since the replica empties through the filter into vb_osc's switch, and the swing and vb_osc are back within 0.14
   to 0.31 us at the corners and crossings, after one clk_ctrl cycle or 100 ns off (commit 1b1f574). The first fix
   added an nfet for the timer instead. That one device moved the mismatch draws of every block after the bias in
   the decks, and the pump's ten samples at ss_hot read 48.7 ps at sample 5 against the row's 40 ps (``.ci/run`` at
   commit befbf8f); with the device count kept they read as before, 35.0 ps at sample 8. The spread itself is
   design review P4.

TSPC divider
------------

Measured rise time came out negative
   With the measure's start at the 50% crossing, the 20% point already lay behind it, so trigger and target fell on
   different edges. Both now start inside the high phase.

Sweep stopped below the toggle limit
   At ff_cold every point up to 7 GHz divided, so the figure was capped. The sweep reaches 9 GHz.

First stage slowed with weak clock edges
   Driven by two inv_1 with 8 fF of extra wire at ss_hot, the first stage toggled only to 2.5 GHz. It needs the 40 to
   60 ps edges that the CML-to-CMOS buffer gives.

PFD
---

Too much gain near zero offset without a reset delay
   The net up-minus-dn width moved 1.13 times the offset with nand2_1, because the flip-flop set last was reset
   before its internal nodes settled. A buf_1 in the reset path brings the gain to 1.05 to 1.08, at the cost of a
   wider reset pulse (304 to 350 ps at tt).

up rose 17 ps after dn with unequal loads
   The bench's loads were not the pump's, which reads all four inputs through inv_1. The bench now copies the pump's
   inputs and the complement pass gate was retuned.

pd_wide read 1 at zero offset
   The sampling edge came 25 ps after the flip-flop output fell, inside the sampler's setup time. The delay chain was
   lengthened.

pd_wide threshold fell to 100 ps at ss_hot
   The reset path slows more than the dlygate chain at that corner. A sixth delay cell puts the threshold at 200 to
   400 ps at every corner.

The static error followed the reference's edge
   The loop's static offset at the pins moved by 0.34 ps per ps of ref's 20 to 80% rise at tt, while fb rose in
   106.5 ps from the divider. The input inverters (2/1 um into 4/2 um) need an overdrive past their threshold that
   grows with the input's transition time, and their threshold (0.87 V) lies under vdd/2 by an amount that differs
   at every corner (pfet_01v8 with nfet_01v8 moved it by 90 mV against vdd/2 from ss_hot to ff_cold). In hand runs
   of the receiver alone (schematic, pin to ref_buf from a ramp through 50 ohm) the delay rose from 93.5 to 157.8 ps
   between 100 and 500 ps edges at tt. The receivers are now four stages, the first an lvt pfet (4 um, l=0.35) with
   an nfet (12 um, l=0.25) loaded by a 1.5/0.75 um stage. Its threshold sits 91 to 98 mV under vdd/2 at every corner,
   which cancels most of the overdrive, and the same runs read 139.0 to 143.3 ps at tt, 173.7 to 182.6 ps at ss_hot
   and 109.6 to 113.8 ps at ff_cold for edges from 100 to 400 ps. Below 100 ps the delay still falls by about 0.2 ps
   per ps (5 ps between 50 and 100 ps at tt), so the ref port is stated from 100 to 400 ps.

A comparator against vdd/2 was slower on slow edges
   A mirror-loaded nmos pair and a complementary self-biased pair, each comparing the pin with vdd/2 from a kit
   resistor divider, held their DC thresholds within 9 mV of vdd/2 at every corner, but their delay rose by 45 to
   180 ps from 50 ps to 1 ns edges (hand runs, schematic). The high-gain output node lags a slow ramp by its gain
   times C/gm, and the divider's node (10 kohm and 0.2 pF) follows the pair's kick-back. Both also draw a static
   current that the standby row cannot carry. Neither was kept.

fb slowed under the receiver's input
   The wider first stage loads fb with about 45 fF more than the old inverter, so fb's 20 to 80% rise from the
   divider's inv_2 went from 106.5 to 294 ps at tt (344 ps at ss_hot, 277 ps at ff_cold, schematic hand runs of the
   pump bench's fb fixture). That is inside the stated range, so the receiver times it like a reference edge, and
   the divider was left as it was.

Two mismatch samples over 40 ps at ss_hot after the receivers
   The pump bench with both stated ref edges and fb through the divider's output stage read 56.6 and 40.4 ps in
   samples 10 and 9 of 10 at ss_hot (22.5 to 56.6 ps in all, schematic, commit ec5c979), where the bench with kit
   inverters on both inputs read 37.9 ps at most. Hand reruns of those samples' decks, which reproduce their charges
   exactly, read the delay of the ref receiver less that of the fb receiver. It moved from the nominal by -4.0 ps in
   sample 10 and by +3.2 to +4.3 ps in sample 9, so sample 9 is over 40 ps because of the receivers and sample 10
   (-52 ps without them) because of its draw for the pump and the flip-flops, which the fb fixture's kit cells and
   the receivers' devices move, since every instance before them in the deck takes its draw first. Not fixed.

An ss_hot mismatch sample found no operating point
   After the start path and the receivers were merged, sample 8 of 10 at ss_hot stopped in the pump bench's first
   transient: gmin and source stepping failed and the transient operating point failed on a node inside the fb
   fixture's counting flip-flop (a dfxbp_1 whose state the deck leaves open). The fixture now carries the flip-flop's
   clock pin as the one inverter it drives (nfet 0.42 um, hvt pfet 0.64 um, 2 fF), which loads fb's driver the same
   way and has one DC state. The changed fixture also changed the order of every later draw: at commit bc826f6 the
   ten samples read 24.7, 35.7 and 21.6 ps at worst at tt, ss_hot and ff_cold (signoff sim, schematic), against
   39.2, 56.6 and 39.8 ps at commit ec5c979. The row's ten samples therefore say little about the spread, which the
   50-sample run measures (``signoff/pending``, static_error_spread).

Flops stopped re-arming at ss, -40 C and 1.71 V
   At the ss_cold crossing the pump bench stopped on a net charge that did not follow the offset (0.4 uA against
   271.5 uA), and the pfd bench failed 10 of its measurement groups (``signoff sim signoff/crossings.toml``, commit
   401d4e1, schematic). After the first reset each flop's arm node rose only to 0.72 V (hand run of the pump bench's
   hold deck at ss_cold). The two series pfets of 1 um that pull arm up carried 48 uA there, and so did the keeper's
   l = 1 um nfet pull-down, which armb holds on until arm passes armb's threshold near 0.8 V. At ss_hot the pfets
   carry 61 uA against the keeper's 26 uA (DC runs of the devices alone). The pull-down is now l = 2 um, arm rises
   within 1 ns at ss_cold, and the PFD runs there with a reset pulse of 561 ps and no dead zone. The pump bench
   reads 25.5 ps of static error there, and the pfd bench reads reset pulses of 375.5, 490.4 and 303.7 ps at tt,
   ss_hot and ff_cold, as before (commit 2c26dd0).

Quadrature generator
--------------------

Divider never regenerated
   With the clock centred at 1.0 V, nfet_01v8 clock pairs needed 0.9 V of gate drive and left the tail in triode.
   The switching pairs are nfet_01v8_lvt and the clock centre is 0.7 vdd.

Buffer spacing errors of 21 to 40 degrees
   One self-biased inverter drove a slow triangular node into a plain inverter, whose threshold mismatch set the
   edge. A second AC-coupled self-biased stage, larger inverters and lvt nfets fixed it.

Small divider swing at ss_hot
   The swing was 0.25 V with the tail near triode, giving 2.4 degrees rms. The higher clock centre, w = 12 um pairs
   and l = 2.6 um loads give 0.5 V and 1.0 degree rms.

Buffer input offset
   nfet_01v8 input pairs of w = 4 um (7.8 mV sigma) spread the edges by 1.7 degrees. lvt pairs of w = 8 um give
   0.47 degrees.

Kit model bins that fail
   nfet_01v8_lvt w = 4 um with nf = 2 or 4 aborts at ff_cold on model checks, pfet_01v8 w = 6 um nf = 3 gives about
   an eighth of the expected current at tt, and pfet_01v8 w = 4 um nf = 2 reads 25% low at ff. These sizes are
   avoided, and every size used was run at all three corners.

Mismatch samples took up to 111 s
   At a 1 ps step the samples were slow when run in parallel. A 2 ps step over 16 ns brings a sample to 3 to 6 s.

Buffer outputs short of the rail at ss, -40 C and 1.71 V
   At the ss_cold crossing the quad bench read a spacing error of 0.58 degree without mismatch, but the phases
   peaked at 1.48 to 1.49 V of 1.71 V with a 20 to 80% rise of 124 ps into 50 fF and a duty error of 5.8%
   (``signoff sim signoff/crossings.toml quad``, commit 401d4e1, extracted quad_gen). Under mismatch (20 samples,
   commit 8b51a95) one phase of samples 5, 8, 11 to 15, 17 and 20 peaked at 1.10 to 1.45 V, under the 80% level
   of 1.368 V, so quad_post stopped on those 9 samples and the quadrature row has no value there. The output's rise
   comes from the output pfet (pfet_01v8, 6 um), which the drive stage's fall turns on. A hand run of sample 15's
   deck, which did not reproduce that sample's draw, read the drive nodes swinging 0.04 to 1.45 V and the phases
   peaking at 1.43 to 1.51 V, so the output stage does not finish its rise within a half period. Which stage to
   strengthen is not settled. Not fixed, since quad_gen is drawn. The case stands in the quadrature row of
   ``signoff/crossings.toml``.

Charge pump and filter
----------------------

Reference op-amp saturated
   Its output stayed below the gate voltage that a source follower on R_ref needed, so only 0.34 V of the intended
   0.45 V stood across R_ref. The op-amp now drives the pump's PMOS gate directly.

Cascode bias diode too small
   With w = 1 l = 1 the cascode bias sat at 0.07 V. It is w = 16 um.

Enable logic in the timing path
   Building the enable into nand2 and nor2 gates gave up and dn different edge delays, worth 90 ps of static error.
   The enable devices now sit beside the output of each final driver.

Standard-Vt switches barely conducted mid-window
   About 0.25 V dropped across a series switch. The switches are lvt devices.

40 ps of static error at ss_hot with vcp at 1.26 V
   The PMOS cascode was in triode with 0.08 V across it. The wider cascode bias diode brought it to 11.6 ps.

Static phase error over 40 ps in 3 of 10 mismatch samples at tt
   Probing the samples showed the error is mostly timing mismatch between the up and dn paths (12.5 ps spread):
   the kit flip-flops' clock-to-Q and reset-to-Q, the clkbuf_2 inputs and the output inverters, all of minimum-size
   devices, and the pump's input inverters. Current mismatch between source and sink added a 6.6 ps spread. Every
   pump mirror was doubled in width and length, which halves the current part; one sample of 10 is still at 42.5 ps.
   A faster kit-device input stage in the pump helped at tt but broke the static-error measure at ff_cold, so it was
   taken out. The rest needs a PFD of larger devices than the kit cells.

Spur run stalled on nearly coincident edges
   With the reference and feedback sources' corners 1.4 ps apart, ngspice stopped with a time step too small. The
   locked run takes an offset under 3 ps as zero.

Mismatch sample stopped with a time step too small
   At ss_hot, mismatch sample 4 of the pump bench stops 17.9 ns into its first transient, with ngspice naming the
   branch of the static pump's dn control source. With a 1 kohm source resistance on both control sources the run
   still stopped at 17.9 ns, so the resistors were taken out. The cause is not found, and the
   sample stands with its row in ``signoff/pending``.

First search window read low after standby
   The start-up wait of 192 cycles was sized for C1 charging through R1 and a 10 kohm force divider with a time
   constant of 0.86 us. With R1 at 10.5 kohm and C1 at 65 pF the path took 1.33 us at tt and about 1.8 us at
   ss_hot, so from C1 at 0 V, where standby leaves it, the first window of the band search read 0.4 to 0.9 count
   low. The force divider now has two 6 kohm legs switched by force that meet on vcp, and the filter bypasses R1
   while force is high. Runs of the pump and filter from 0 V (design decks, schematic) read time constants of
   0.22, 0.29 and 0.16 us at tt, ss_hot and ff_cold and the forced vcp within 4 mV of vdd/2. The divider no
   longer draws its 45 uA outside the start.

Force leg leaked into vcp at ff, 125 C and 1.71 V
   At the ff_hot_low crossing the pump bench read a static error of -50.3 ps with the slow edge and -48.2 ps with
   the fast edge at vcp = 0.45 V, -24.4 ps at vdd/2 and +4.0 ps at vdd - 0.45 V (``signoff sim
   signoff/crossings.toml pump``, commit 401d4e1, schematic). A hand run of the bench's hold deck with current
   probes read 16.2 fC a cycle into vcp with the pins aligned at 0.45 V. The pulses gave 8.6 fC of it, and the
   force leg's off pfet (pfet_01v8, 24 um) gave the rest, a steady 0.94 uA through its 6 kohm leg (0.40 uA at
   vdd/2, 20 nA at ss_hot, 0.1 nA at ff_cold). That pfet is now pfet_01v8_hvt of 32 um, which leaks 1.6 nA there
   and drops 16 to 21 mV while force is high, against 18 to 24 mV before (DC runs of the leg alone). The crossing
   now reads -23.2 ps worst (commit 8b51a95). At tt, ss_hot and ff_cold the pump bench reads 12.5, 22.3 and 11.4 ps
   and the worst of 10 mismatch samples 24.6, 35.0 and 21.6 ps, and the model bench's lock from reset 23.4, 27.0
   and 22.3 us (commit 186ebda for the pump at tt and ss_hot, 8b51a95 for the rest, with the PFD's mend).

Bench scripting
---------------

Stale and wrong figures from the ngspice control language
   ``<`` and ``>`` in ``let`` are file redirects, so comparisons use ``lt`` and ``gt``. ``&`` is a logical AND,
   not concatenation. ``compose ... values 2e-12 -2e-12`` reads as a subtraction unless negative values are in
   parentheses. Vectors are lost at the next analysis, so results are carried in ``set`` variables or made before
   the first run. ``meas`` prints unit-less ``name = value`` lines, which the sign-off would read as figures, so the
   benches print their own. A low node can read -1e-7 V, so sentinels are -1000.

Benches' cpu_s read a third of their CPU time
   The deck benches printed ngspice's ``rusage time``, which is the wall time of the last analysis only: the pump
   bench, with three transients and a ``reset`` between them, printed 29 s where ngspice used about 108 s of CPU
   (run of the pump at tt, one core). Each deck now ends with a ``shell`` line that reads the ngspice process's
   user and system time from /proc into ngspice_cpu.txt, and the post step prints it as cpu_s.

Time step collapsed when the oscillator was started by .ic
   An .ic on node voltages across an inductor gives a gigaampere inductor current at the first step. Oscillators
   are kicked with a short current pulse instead.

The pump read 9 ps off in the first cycle after a step of vcp
   With both stated ref edges read in one transient, each hold of vcp first ran one cycle to settle, and the slow and
   fast edges differed by 17.5 ps at the window's top at ss_hot. With the fast edge in every cycle, the net charge of
   the first cycle after the step from the low end to the high end differed from the next by 2.3 fC (9 ps), and after
   a step from vdd/2 the first cycle read 2.5 ps off and the second 0.25 ps (hand runs of the bench's deck at
   ss_hot, schematic). The low and high holds now settle for two cycles before their reads.

Oscillator
----------

Planned gate bias gave no gain
   At vb_osc = 0.45 V an nfet_01v8_lvt of l = 0.15 um carries 0.12 uA/um, so a start-up gain of 3 would have needed
   about 5000 um of width. The pair runs at 10 uA/um, which puts vb_osc at about 0.66 V at tt.

Tank resonated at 9.4 GHz
   The devices and varactors are far below the planned 1.72 and 0.96 pF a node. Fixed MIM on the drains and on the
   gates brings the resonance down.

Kit varactor Q below 1 at 4 GHz
   Wide, long slices (w = 30 um, l = 0.5 um) collapsed the loop gain and gave 21 MHz/V, because of the poly and well
   series resistance. The slices are units of w = 3 um, l = 0.18 um (Q about 15 in accumulation), counted with the
   model's own multiplier vm.

Operating point wrong after a transient in the same ngspice session
   The gates sat 0.8 V off their centre tap, and the first run of a session read 8 MHz off the later ones. Every run
   now starts with alterparam and reset.

K_VCO rose from 93 to 155 MHz/V with the planned taps
   The large swing on the varactor gates spreads each slice's step over about 1 V of vctrl and moves it about 0.3 V
   above the small-signal C-V. The taps sit at 0.10, 0.33 and 0.75 of vdd with slice sizes fitted at the three
   corners.

Bank steps uneven
   Bit 2 and bit 3 steps were 19% and 29% larger than bit 0, because multi-finger switches share junctions. Each bit
   has its own unit MIM size.

Parasitic mode at 7.3 to 7.9 GHz
   An earlier bank and pair gave an oscillation at about twice the frequency in bands 0 and 4 to 7, which the
   dividers could not follow. The revised bank and pair oscillate in the wanted mode.

Bands 37 to 65 MHz higher in the loop than on the tuning bench
   The tuning bench drove vctrl from an ideal source, while in the loop vctrl is fed through R3 and had no
   decoupling of its own. The varactor wells carry the tank's common mode, so vctrl rippled by about 90 mV at the
   oscillator's harmonics and the effective varactor capacitance fell. The tuning bench now drives vctrl through the
   loop filter, as the loop does. With vctrl driven so, osc_low was missed at ff_cold (3.929 GHz) and K_VCO varied
   2.2 times over the window. A 1 pF MIM from vctrl to vss beside the varactor wells holds vctrl quiet (K_VCO within
   1.46 times), the drain MIM grew from 24.1 to 24.6 um to recentre the band set, and R3 fell to 2.66 kohm so that
   R3 C3 stays 5 ns with the oscillator's 1.88 pF on vctrl.

Fine range too small for the drift at ss_hot
   ``vco_drift`` found the used bands falling 2.2 to 16.7 MHz from -40 to 125 C at a fixed code. Added to the
   plan's 25 MHz search residual, band 5 at ss_hot needs 32.0 MHz of the pump's reach, and K_VCO there (76.1 MHz/V
   across the 0.405 V from vdd/2 to the window edge at 1.71 V) gives 30.8 MHz. The fix, a larger K_VCO at the slow
   corner or finer band steps, is not made yet and stands in ``signoff/pending`` (oscillator_drift).

ISF from the kicked run's own period disagreed with itself
   The first ISF of the phase-noise estimate read each kick's shift against a period fitted to the same run's
   crossings between kicks (tt, band 7, vctrl 0.973 V, 24 kicks 5 cycles apart, design runs by hand, schematic with
   the extracted quad_gen). Shifts at 10 fC, doubled, missed those at 20 fC by up to 3.3 mrad against a largest
   shift of 8 mrad, and moved with the number of crossings left out after each kick, because ngspice's timing error
   at the default reltol is a few tens of femtoseconds a crossing and the period fit carried it into every shift.
   The shifts are now read against an unkicked twin run that has the same kick source at zero current, so both runs
   share every time step up to the first kick. The shifts at 10, 20 and 40 fC then agreed within 2% of the largest
   (4% for 40 fC) with 1, 2 or 3 crossings left out.

1/f3 corner moved with the bias points it was read from
   The phase-noise estimate at commit 8d62a42 took the pair's noise at 32 bias points, and its 1/f3 corner read from
   every other point moved by 0.1 to 2.8 times (8.8, 6.3 and 51.4 kHz from all 32 at tt, ss_hot and ff_cold,
   schematic with the extracted quad_gen). A pair device's flicker density rises about 30 times within 1/32 of a
   cycle as it turns on and is loudest near its edges, and the ISF weighted by it has a negative lobe at turn-on and
   a positive one at turn-off. Their mean, the source's Gamma_dc, is about 20 times smaller than its rms, so a
   trapezoid over 16 points misplaced the edges. Read again from 256 points of runs at commit b1ab5a0 at tt and
   ff_cold, the weighted mean moved by under 4% from 64 points on. The estimate now reads 128 points, each a copy of
   the device in one .noise deck. The kicks then set the spread: with 24 kicks spread evenly the corner from either
   half of them still moved by 51% in a vco_pn run at ss_hot, since where the pair conducts fully the ISF is about
   0.02 and a kick moves the crossings by only 3 to 10 fs while they relax by about 5 fs in the second cycle after
   it. 24 of 32 kicks now fall in the half cycle where the pair conducts, and each is read at its third crossing. At
   commit 72fe6f5 (ff_cold at 8a63d97, the same code) the pair's corner from either half of the points moves by at
   most 0.9% and from either half of the kicks by 10.5, 10.2 and 16.1% at tt, ss_hot and ff_cold (vco_pn,
   estimates).

Bias noise on vb_osc sets the oscillator's phase noise
   With the slow nodes in the estimate, vb_osc gives 78, 83 and 74% of the phase noise at 1 MHz and 99% at 10 kHz at
   tt, ss_hot and ff_cold (vco_pn at commit 72fe6f5, ff_cold at 8a63d97, estimates on the schematic with the
   extracted quad_gen). The frequency moves by -118 MHz/V of vb_osc at tt (-171 at ss_hot, -90 at ff_cold), and
   vb_osc carries 186 nV/rtHz at 10 kHz at tt: the flicker of the constant-gm core's nfets (xcorediode and
   xcorewide), of its pfets and of the replica, which the 240 kohm and 4 pF filter passes below its 160 kHz pole,
   and 63 nV/rtHz from the filter resistor itself. The 1/f3 corner rises from the pair's 6.4 kHz to 86 kHz and the
   FoM worsens from -195.6 to -187.0 dB at tt, both still inside their rows. The fix, a quieter core (longer and
   wider devices) with a filter pole a decade lower, or less frequency per volt of the gate bias, is not made yet.

Loop bench
----------

Behavioural oscillator at half its gain
   ngspice's u(0) is 0.5, so the phase integrator started from a wrong operating point. It is gated with
   u(time - 1 fs).

Behavioural PFD held up and dn together
   The reset settled into a balance with its own delay node. Regenerative next-state latches and a reset that holds
   until both states are low fixed it.

Cycle slip at the first reference edge
   With the reference idle during the pre-roll, fb edges leave the PFD in its down state, and the first reference
   edge would read as fb leading by almost a period. The bench sends one early clearing pulse 6 ns before the first
   counted edge and enables the pump 3 ns before it.

Static offset in the loop larger than the pump bench's
   The loop's last cycles sit about 30 ps early at tt, against 5 to 8 ps of static error on the pump bench. The
   oscillator's frequency still drifts by about 0.2 MHz over the pre-roll window. The likely cause is the varactor
   gates settling through their 40 kohm bias resistors (a time constant of about 60 ns after start-up). By hand, a
   type-2 loop with these values tracks such a ramp with a steady phase error of about 20 ps, so the figure holds that
   tracking error as well as the static error. This was worked out, not simulated apart.

Two or three pre-rolls at every corner
   The presets were the tuning bench's vctrl for 4.000 GHz, and the loop's first pre-roll found the oscillator
   10.7 to 11.6 MHz low at every corner, so each corner spent two or three pre-rolls of 170 to 270 s of CPU. The
   tuning bench reads its points 1.5 to 6 ns after a kick, while the oscillator is still settling (a 300 ns run at
   tt falls by 2.4 MHz and is still falling). The presets are now the vctrl that the loop's own last pre-roll
   found at each corner in the two-core CI run (tt 1.187 V, ss_hot 0.911 V, ff_cold 1.052 V), so one pre-roll
   confirms them. The tuning bench's settling stays on the pending list.

Loop over its CPU budget
   A corner took 751 to 968 s of CPU against 10 minutes. The pre-roll was a run of its own (140 ns), and the main run
   started the oscillator again and ran 389 ns, so every corner simulated the start-up twice. The bench now drives one
   ngspice session through a pipe. The pre-roll stops at 56 ns, and once it is on target the same transient runs on
   with the reference and the pump switched on (alter and resume); a miss reloads the deck with the next preset. The
   controls that hold still come from tie cells rather than buffers, and the run ends half a period after the 40th
   counted edge. With one pre-roll the corners took 622 s (tt), 581 s (ss_hot) and 754 s (ff_cold) of CPU on a
   machine shared with other simulations, where the old bench took 968 s at tt, and a tt run with three pre-rolls
   took 572 s in a quieter hour, so ff_cold is not shown within 10 minutes (loop bench, schematic). The lock figure
   went from 36.2 to 26.9 ps at tt, 43.8 to 31.1 ps at ss_hot and 24.0 to 16.8 ps at ff_cold, because the pre-roll
   now measures the oscillator 40 to 56 ns after start-up, where it still runs about 0.5 MHz above its later
   frequency, so the trimmed preset differs from the old one. The time step stays 5 ps.

Pre-roll took three runs
   The first correction used 100 MHz/V and a step of at least 20 mV, so a miss of +0.43 MHz at tt became -1.10 MHz,
   and K_VCO at the loop's lock points is 77 to 80 MHz/V at tt and ss_hot. A short tuning run in the preset band now
   gives the gain for the first correction, and the secant takes over after it.

Static offset held the step's tail
   static_offset_ps was the mean of cycles 31 to 40 after the step (-35.4 ps at tt), which holds about -17 ps of the
   step's own tail. The model, started from the same state, now runs the same step, and its tail less its own static
   offset is removed from the transistor run's last 10 cycles. The last 10 cycles lie 0.3 to 0.4 us after start-up,
   after the bias has settled.

Model 20.6% off the transistors at ss_hot
   The model's pump delivered its DC currents over the pulse widths only, so its static offset was +2.3 ps at tt
   and +4.0 ps at ss_hot while the transistor loop settled near -9 and -16 ps. One cycle of the pump and PFD at zero
   phase error leaves 2.3 fC (tt) and 2.8 fC (ss_hot) beyond the DC currents times the widths, from charge
   injection and switching. The model now adds that charge at every PFD reset, taken from a short run of the two
   blocks at the corner, and the disagreement fell to 4.1% at tt and 5.6% at ss_hot.

Loop at ff_cold stalls in its operating point
   With the oscillator and PFD of this revision, the loop deck's operating point at ff_cold (filter nodes held by
   .ic at the preset) stalled at most presets tried (bands 10 to 12, 0.95 to 1.21 V), and the sign-off run met the
   bench's 45-minute time-out. Side runs of the deck's first time point alone at ff_cold (band 10, 0.98 V) showed
   the cause. Plain Newton and both gmin steppings failed at every preset, source stepping at some, and ngspice then
   fell back on a transient operating point, by default 10 us at steps of 100 ns, which with the oscillator running
   inside it did not end in 10 minutes. Its end is not a DC solution either: ended after 2 or 20 ns, the bias had not
   started and a PFD flip-flop's set node stood at -0.15 V. Removing blocks one at a time found three kinds of node
   without a DC solution of their own: the off bank units' switch nodes (at vdd through 850 kohm and reverse-biased
   junctions; with the switches removed the oscillator alone converged in plain Newton), the TSPC stages' outputs
   (held dynamically while their clock is low) and the PFD flip-flops' set nodes (floating in the set state while
   the clock is low). A weak pull-up on the set nodes alone, .nodeset hints, larger itl1, gmin, rshunt and KLU did not
   help. The loop deck now pins these nodes by .ic at t=0 (bank nodes at their DC rail, TSPC outputs low, PFD
   cleared), and its operating point converges in dynamic gmin stepping at tt, ss_hot and ff_cold. The bench also
   finds the operating point once: every later pre-roll goes on in the same transient and closes 10 ohm switches on
   the filter's pump side at its new preset, and a transient operating point is refused as a failed one and held to
   2 ns, so that it ends.

Pre-rolls in one transient see the oscillator drift
   The first ff_cold run in one transient took five pre-rolls and was still 0.9 MHz low: after 100 ns the oscillator
   still falls by about 10 kHz/ns as its bias and varactor feeds settle, which between pre-rolls 50 ns apart
   outweighed a step of 8 mV and gave a measured gain of -34 MHz/V. A measured gain outside 0.5 to 2 times the
   tuning run's is now replaced by the tuning run's gain, and the presets are chosen so that the first pre-roll is
   on target. With a fixed gain such a drift still leaves about half a megahertz per pre-roll, so a corner that
   needs more than one pre-roll may end on the bench's pre-roll limit.

Model faster than the transistor loop at ff_cold
   With the operating point mended, the loop at ff_cold ran and the model disagreed by 22.5% (band 10, preset 0.828 V,
   one pre-roll): the transistor loop answers the step more slowly, its first correction 0.9 ps against the model's
   2.1 ps. In the same run vctrl carries about 215 mV of ripple at twice the oscillator's frequency (176 mV at tt),
   coupled through the varactors, whose rectified current sets vctrl some 9 mV above vcp. Side runs: the model with
   K_VCO scaled by 0.85 gave 12.2% and with C3 1 pF larger 18.3% (model/agreement.py on that run's fits); the tuning
   run's K_VCO with the bias settled and 20 ns of settling read 136 to 141 MHz/V against 142 to 147; a gain measured
   by the pre-roll itself, 40 mV up and back after 25 ns each, read 0.62 to 0.69 of the tuning run's and put the model
   36% off at ss_hot, so it was dropped; band 11 at 1.017 V gave 21.5%. The later the step came after start-up, the
   closer the two ran (15.7% after four pre-rolls, 19.1% after two), so the transistor loop was still settling: the
   oscillator fell by about 10 kHz/ns after 100 ns while its bias and varactor feeds settled over about 1 us.
   Starting those nodes where the swing leaves them once settled (the tuning bench's settled_bias) moved every
   corner's first pre-roll 2.3 to 2.6 MHz low, so tt and ss_hot took three pre-rolls, and the lock figure grew to
   40.1 ps at tt and 51.1 ps at ss_hot with the model 27.9% and 40.0% off: the filter steps of the later pre-rolls
   reach into the main run. That start was dropped. Three attempts are recorded (lock point, the pre-roll's own gain,
   the settled start), none of which holds the row at ff_cold in the bench as it stands, so model_agreement at ff_cold
   stays in signoff/pending with 22.5%; the next step is a model of vctrl's ripple and rectified current, measured by
   a short run of the oscillator with vctrl behind the filter's R3. A fourth attempt came with the oscillator's
   redesign: with the wells off vctrl, the slow part of the gain in the model and the filter recentred, the model
   agrees within 12.5% at ff_cold (6.2% at tt, 18.0% at ss_hot), and the row is met.

Model bench over its CPU budget
   The model bench measured all 16 bands at three control voltages (48 oscillator runs) and took 265 to 401 s of CPU
   against 5 minutes. It now measures every band at vdd/2, which the band search needs, and the window's two ends only
   in the bands within one band step of the reference range at vdd/2 (bands 3 to 10 at tt). A band measured at vdd/2
   alone borrows the tuning shape of the nearest band measured at three points, and a lock run ending in such a band
   fails the bench. At tt the bench gave the same figures as before (lock time 22.78 us, bandwidth 3.02 to 3.36 MHz,
   peaking 1.38 dB) with 197 s of CPU in place of 257 s; ff_cold took 292 s (model bench, schematic, side runs).

Oscillator still drifting in the main run
   At commit 1468b96 the loop bench started from its deck's operating point, and its main run, 0.25 to 0.57 us in,
   saw the oscillator fall by 1.21 kHz/ns at tt and 2.04 kHz/ns at ss_hot (a twin with the pump held off), while the
   trim took 4 to 5 pre-rolls (1148 to 1474 s of CPU a corner). The varactor feeds, the ladder taps and vb_osc settle
   over about 1 us under the swing. With the feeds and vb_osc shorted to their taps and the replica for 60 ns, vb_osc
   still climbed past the replica (0.6737 to 0.6793 V over 1.5 us against 0.6745 V, oscillator deck at tt), as if
   over 20 nA flowed into it through the transformer's centre tap. The kit's FET models have no gate current and
   every resistor on these nodes is linear (a DC sweep of the feed and filter devices), so the current was looked for
   in the simulator. A deck with one pair device, its gate swung 1.4 V about a 0.6745 V source through the 240 kohm
   filter and its drain swung in antiphase, settled 20.4 mV above the source at 5 ps steps and reltol 1e-3, 8.0 mV at
   2.5 ps, 4.8 mV at reltol 1e-4 and 0.8 mV at 1e-5, and not at all with a MIM in the device's place. The DC is
   therefore ngspice's charge error at the gates at the benches' tolerances, which the filter turns into millivolts.
   Runs of the loop deck with the filter resistor cut to a hundredth (3.4 kohm at tt) put it at 24, 33 and 8 nA at
   tt, ss_hot and ff_cold, so vb_osc settles 5.7, 9.3 and 1.6 mV above the replica. At reltol 1e-4 the oscillator
   deck ran at about half the speed, so the tolerances and the IP are unchanged. The bench now holds the feeds and
   taps at their operating point and vb_osc at the replica plus those offsets until 60 ns, and holds the filter's
   pump side at the preset through each pre-roll: released after 3 ns, vcp settled onto vc1 over about 100 ns, which
   read as -2.0 kHz/ns over the first pre-roll at tt (commit e7fa02a). With the filter held, the loop deck at tt
   stayed within 10 kHz from 60 to 300 ns. At commit a1198dd the first pre-roll read -0.113 kHz/ns at tt and -0.126
   kHz/ns at ss_hot, and every corner's preset held the oscillator within 0.16 MHz, so the trim took one pre-roll. At
   ff_cold it read -0.355 kHz/ns, -0.214 kHz/ns with vb_osc held 2.2 mV higher (commit 3cb7fe4) and +0.553 kHz/ns
   with it 4.8 mV higher (commit f33f2ab), so the drift there does not follow vb_osc's start alone and the row misses
   at ff_cold by 0.014 kHz/ns. Not yet mended. The settled start moved the loop's static offset from -16.1 to -22.7
   ps at tt, from -20.4 to -29.2 ps at ss_hot and from -17.3 to -24.5 ps at ff_cold (commit 3cb7fe4, against a run at
   1468b96 at tt and the README's run at e4785ea at the other corners), and model_error_pct from 18.1 to 25.1%, from
   25.1 to 33.9% and from 13.4 to 21.2%, so model_agreement misses at every corner: the falling frequency had held
   the offset up, and what is left is the edges at the PFD, which the model does not see (design review, P3).

Drift at ss_hot after the receivers and the start path
   With the PFD's receivers, the stated reference drive and the forced start merged, the loop's first pre-roll read
   +0.075, -0.798 and -0.210 kHz/ns at tt, ss_hot and ff_cold (signoff sim at commit acf62e8, schematic with the
   extracted quad_gen), where the same presets and vb_osc offsets had read -0.113, -0.126 and -0.214 kHz/ns. The
   pre-roll runs with the pump off and the filter held, so neither change acts on the oscillator there. What they
   change is the deck's time steps, and the vb_osc offset that the fixture holds stands for a numerical charge error
   that follows the time steps, so an offset found on one deck does not carry to the next. model_error_pct read 7.5,
   11.5 and 7.8% in the same runs. Not yet mended: the offset is to be measured in the bench itself, or vb_osc given
   a path that the error does not move (``signoff/pending``, pll:spec:drift).

Holds released at an instant, and an error current measured once
   The fixture's ideal switches opened within 100 ps, cutting the swing's current through them at whatever phase it
   had. That charge stayed on the node (1.3 mV on vb_osc and about 2 mV on a feed at ss_hot, hand runs of the loop
   deck's first pre-roll) and decayed over the node's microsecond, into the drift window. The holds are now
   conductances that fall by 12 decades over 15 ns. An integrator on vb_osc's hold current that set a matching sink
   before release read 30, 50 and 67 nA at ss_hot in three runs that differed only in when the feeds let go, since
   the error follows the swing and the swing moves as the feeds are released, so the first pre-roll read -0.17 to
   -0.45 kHz/ns there. The feeds and taps now let go at 20 to 35 ns, and vb_osc stays held at the replica through 3
   kohm to the end of the run. That leaves vb_osc within 0.3 mV of the replica, settled in 12 ns, with the 2f swing
   still on the filter's 4 pF. The first pre-roll then read -0.052, -0.131 and +0.253 kHz/ns at tt, ss_hot and
   ff_cold (signoff sim, schematic with the extracted quad_gen, the commit that brought this fixture). At ff_cold
   the frequency falls by 40 kHz to about 145 ns and rises by 60 kHz after it, which no held node follows. Not yet
   mended (``signoff/pending``, pll:spec:drift).

Static offset 15 ps under the pump bench's at ss_hot
   The loop's static offset read -12.9 ps at ss_hot, where a straight line through the pump bench's three holds
   gave +2.4 ps at the lock point (1.100 V) and the model's own static offset was +2.6 ps (signoff sim at b1ab5a0,
   schematic with the extracted quad_gen). Hand decks at ss_hot from that run's cells took the suspects one at a
   time. Leakage into the filter and the oscillator's control line, with vcp held at 1.100 V, was 0.97 nA (0.83 nA
   of it the wells' junction), which moves the offset by 0.03 ps at 251 uA and 8 ns. The running oscillator put
   3 nA of DC into a held vctrl (band 4, 5 ps steps, 20 to 30 ns), which is 0.1 ps. fb from the TSPC divider and
   from the pump bench's fixture, each into a PFD and pump held at 1.100 V, rose in 344.5 and 344.4 ps at the pin
   and in 29.2 and 28.7 ps after the receiver, and their net charges near zero offset differed by under 1 fC. The
   loop's error less the model's stayed within 0.5 ps over the last 10 cycles, so the tail had settled.

   Three causes were found, none in a block. The pump's static error bends sharply towards the window's top (fast
   edge -9.34 ps at vdd/2, -6.74 ps at 1.10 V and +10.12 ps at 1.26 V, vcp held), so the straight line read 9 ps
   high. A held vcp also misses the pump's own ripple on vcp, about 30 mV at the reference rate, which the dump
   buffer follows late. With the pump driving the loop filter from the same lock point the zero moved from -5.6 to
   -15.6 ps, and the slope fell from 251 to 215 uA (hand runs of the pump bench's circuit at ss_hot, constant
   offsets of -2 and -22 ps). Last, the model took its reset charge against the two measured pulse widths although
   its own up and dn pulses both last their mean. Up is 11 ps longer than dn at ss_hot, so the model lost 2.8 fC a
   cycle (11 ps), and it took the charge at vdd/2. The pump bench's nominal run now reads phase_error_lock_ps with
   the pump into the filter at the loop's lock point, and the loop's refit takes the reset charge from a pump held at
   the lock point, against the model's own pulses. That pump's vcp is still held, so the model does not see the
   ripple's share.

   The figures after the change, each from signoff sim on the schematic with the extracted quad_gen (the loop at
   cef3f90, the pump's lock read at e8a0a35, and the pump with vcp held at the lock point at c683164, a commit whose
   hold was later replaced by the read into the filter):

   ======= ========== ================ =================== ============== ====================== ===============
   Corner  lock vctrl static_offset_ps phase_error_lock_ps held at lock   model_static_offset_ps model_error_pct
   ======= ========== ================ =================== ============== ====================== ===============
   tt      1.0338 V   -4.56            -7.85               -4.17          -4.42                  6.3%
   ss_hot  1.1001 V   -11.80           -16.60              -6.74          -6.09                  5.8%
   ff_cold 1.0483 V   -6.36            -9.25               -7.05          -3.95                  7.7%
   ======= ========== ================ =================== ============== ====================== ===============

   The loop now sits 2.9 to 4.8 ps later than the pump bench's lock read at every corner.

Loop over its CPU budget after the settled start
   A tt run at commit b1ab5a0 took 1509 s of CPU (signoff sim on the shared 8-core machine, schematic with the
   extracted quad_gen), against 600 s a corner. A hand copy of the bench that printed ngspice's statistics after each
   segment gave 3 s for the operating point, 182 s for the settle (0 to 80 ns), 419 s for the first pre-roll (80 to
   248 ns) and 777 s for the main run (248 to 570 ns), with 75 s in the tuning and refit runs (the pump and PFD run 49
   to 56 s of it). ngspice stayed on its 5 ps ceiling, with 79 of 113955 steps shorter and 3 rejected, so the
   breakpoints of the sources, the edges of the PFD and TSPC and the fixture's release cost under 0.1% of the steps.
   The cost is in each step, 3.6 Newton iterations of about 3.4 ms, 72% of it in the matrix load (the device
   evaluations), and the PFD holds 388 of the deck's 694 transistors.

   Halving reltol (5e-4) moved lock_error_ps from 15.75 to 17.04 ps, static_offset_ps from -5.49 to -5.63 ps,
   model_error_pct from 7.11 to 7.16%, drift_khz_per_ns from -0.052 to -0.063 and the first pre-roll's offset by 59
   kHz, which is taken as the figures' own reading accuracy at the bench's tolerances. The drift's line through five
   windows reads fb's edges to 9 fs rms, so that reading alone is good to 0.012 kHz/ns.

   Six attempts were measured at tt. KLU in place of Sparse 1.3 at its default pivot threshold took the same time
   points and iterations up to the main run and read the same drift (-0.0522 kHz/ns) and pre-roll offset. KLU keeps
   the pivot order of its first factorization, at the operating point, and the main run needed 13% more iterations,
   while its tail moved by up to 0.13 ps (lock_error_ps 15.64 to 15.75, static_offset_ps -5.40 to -5.49,
   model_error_pct 7.06 to 7.11), a tenth of what halving reltol moves it. The run took 1108 s. With the same
   threshold the corners read as the ``.ci/run`` at commit e238775 did to its last printed digit (ss_hot 26.0 ps,
   -12.9 ps, 15.7%, -0.131 kHz/ns, 1008 s; ff_cold 20.5 ps, -6.3 ps, 8.0%, +0.253 kHz/ns, 1237 s). With full partial
   pivoting at that one factorization (pivrel 1) KLU took Sparse's iterations to within 2 in 410832 and gave every
   figure at tt to its last printed digit (lock_error_ps 15.6437, static_offset_ps -5.3978, model_error_pct 7.055,
   drift_khz_per_ns -0.0522, power_mw 18.0645, vctrl_ripple_mv 5.9983) in 1126 s, and it is kept. At ss_hot and
   ff_cold it read as with the default threshold to the last printed digit, in 959 and 1160 s, and a Sparse run at
   ss_hot gave the same figures to the last digit in 1308 s. A signoff sim run at tt at commit 1211718 repeated the tt
   figures in 1155 s. Device bypass was not kept, since the first pre-roll read -0.409 kHz/ns and an offset of -0.381
   MHz, which took a second pre-roll, although the deck reached 248 ns in a fifth less CPU than with KLU alone. A
   shorter drift window was not kept either. On the edges of the same run 12 and 16 periods read -0.057 and -0.094
   kHz/ns against -0.053 over 20 (reading accuracies 0.035, 0.019 and 0.012 kHz/ns), and at ff_cold the frequency
   turns at about 145 ns. Fewer main-run cycles, read again from the same run's tables, moved static_offset_ps to
   -4.76 and -5.22 ps and model_error_pct to 6.88 and 7.04% at 35 and 38 cycles, since the transistor tail still parts
   from the model's after cycle 30. KLU in the refit's pump and PFD run gave the same currents, widths and charge but
   no gain that outlasted the machine's load, so that run keeps the model bench's solver. Not yet mended: a corner
   still takes 959 to 1160 s here, 389 to 457 s of it up to the end of the first pre-roll (``signoff/pending``,
   loop_cpu).

Oscillator after the first loop
-------------------------------

Tuning bench loaded the tank less than the loop
   pll_core added 4 fF on each drain, 3 fF on each gate and 6 fF with the TSPC's clock input on fbclk, none of which
   the tuning and drift benches had, so the loop's pre-roll found the oscillator about 11 MHz below the tuning
   bench's figure. Every load the tank sees now sits in a leaf block that both include: the drain and gate routes
   in the vco's wire loads, the fbclk route in the divider's clock input, the bias routes in the bias block and the
   vctrl route in the filter. The benches run the real tspc_div16 on fbclk in place of a 5 fF capacitor. With this
   change alone the tuning bench's top of band 0 at ss_hot fell from 4.109 to 4.103 GHz.

Tuning points read before the bias settled
   Each point started from the operating point. The swing on the pair's gates and on the varactors pulls vb_osc
   9 to 16 mV and the varactor gates up to 12 mV below their operating points within a nanosecond, and they
   return through the 240 kohm bias filter and the 40 kohm varactor feeds over about 1 us, so the points read
   3 to 4 MHz high. Each bench now runs one point at vdd/2 first, reads how far the swing pulls each of these
   nodes, and starts every point with the nodes that far above their operating point (.ic), so that they sit on it
   once the swing has built up. vb_osc then reads within 0.6 mV of its operating point at every point (vco_tune,
   every corner). vctrl is pulled 10 to 21 mV above the control voltage as well and returns through R3 in about
   5 ns, which still reads about 1 to 3 MHz high. Held by .ic as well, it made the operating point at ff_cold
   fail inside its source stepping (a varactor's cosh out of range), so it is left free.

Band set and fine range too small
   Covering 3.84 to 4.16 GHz at ss_hot and ff_cold needs about 3.69 to 4.29 GHz at tt, and the drift margin at
   ss_hot was -1.2 MHz with K_VCO at 76 MHz/V. The varactor slices and their coupling MIM grew 1.42 times, the bank
   units 1.09 times in area, and the fixed drain and gate MIM shrank to keep the band set centred. The drift bench
   then found 2.6 MHz of margin at ss_hot (reach 40.0 MHz at the window's end in band 6, residual 27.3 MHz, drift
   -10.1 MHz), because K_VCO falls toward the window's ends. The slices grew to 1.5 times the first cut, with the
   fixed gate MIM trimmed again.

Operating point error at ff_cold
   Every operating point at ff_cold needs source stepping. With vctrl held by .ic, one trial inside it evaluated a
   varactor's cosh out of range at some control voltages (1.044 V in the K_VCO sweep, 0.945 V in the drift
   bench), which ngspice reports as an error, so the bench stopped. vctrl is no longer held, and the sweep's steps
   are at most 125 mV (vco_tune and vco_drift, ff_cold).

Tuning points read before vctrl and the wells settled
   Each point of the tuning bench started the feeds and vb_osc from .ic offsets found at band 7 and vdd/2 and read
   12 cycles after 1.5 ns. The swing pulls vctrl about 8 mV and the varactor wells about 16 mV above vcp within a
   nanosecond, and they return through R3 and the wells' 1 kohm over about 5 ns, inside the window. vb_osc started
   from its operating point, 2.3 mV above the replica's value with the oscillator running (0.6745 against 0.6722 V
   at tt), and the feeds' offsets fitted one point only. Against the same points read settled, the bench at commit
   b1ab5a0 read 1.5 to 2.1 MHz high at the bottom of the bands and 2.2 to 3.1 MHz at the top (vco_tune at tt,
   schematic with the extracted quad_gen, against commit 63223ff). The bench now reads its points in chains, one
   transient a band, from a fixture that holds every slow node at its settled value while the swing builds up and
   after each step of vcp, and releases it before the read (pllbench/oscillator.py, chain_deck). A first fixture
   that held the feeds by 2 kohm for 1.5 ns left them 2 to 7 mV below their taps, since 2 kohm on their 2.5 to
   4.2 pF takes about 8 ns, and the point still fell by 1.3 MHz over 200 ns. The feeds and quad_gen's clock inputs
   are now held by their common mode through a filtered servo, which loads the tank at neither the fundamental nor,
   much, the second harmonic. Against runs from the same start (tools/settle_run.py, commit 63223ff), the bottom of
   band 15 at ff_cold reads 0.02 MHz low and the top of band 0 at ss_hot 0.22 MHz high after 1 us, and band 7 at
   0.90 V at tt, the fourth point of its chain, 0.10 MHz low after 500 ns. The top of band 0 at ss_hot is read
   after the 0.81 V step from the band's bottom, and its long run falls by 0.17 MHz over the first 100 ns while
   vb_osc, still 0.4 mV below the replica, comes up through its 3 kohm hold, because at ss_hot the swing is still
   growing when the holds open at 2.5 ns.

Hand runs read 3 MHz below the bench
   The same chain deck read band 7 at 0.5625 V at 3.9408 GHz when ngspice ran it by hand and at 3.9438 GHz inside
   the tuning bench (tt). signoff starts ngspice with ngbehavior=hsa (HSPICE compatibility), which changes how the
   kit's model expressions are read, and the decks of tools/gain_step.py and tools/settle_run.py ran without it.
   The 4 us flat run of make gain-step (3.9912 GHz at band 7 and 0.90 V) was read that way too, so it cannot be set
   against the bench's figure. Both tools now write signoff's start-up settings into their folders.

Tuning bench over its CPU budget
   The bench took 324 s of CPU at tt (signoff sim at commit b1ab5a0, 267 to 359 s a corner in the .ci/runs at
   commits cb8cb89 and e238775) against its 300 s, with 53 points each from its own operating point, 5.2 ns long.
   In chains a point after a band's first needs no operating point and no start-up, and a window of 6 cycles reads
   within 0.085 MHz peak to peak (20 to 500 ns of a settled run at tt), so the bench took 242, 246 and 264 s at tt,
   ss_hot and ff_cold (signoff sim at commit 63223ff on a shared 8-core machine).

PFD and pump matching
---------------------

Kit flip-flops set the up-dn timing mismatch
   A one-transient copy of the pump bench that reads each stage's edges (10 samples at tt) put the spread of the
   kit flip-flops at 8 ps rms from clock to Q and 5.6 ps from reset to Q, and the output inverters and the pump's
   inv_1 inputs at 7 to 9 ps. Every device inside dfrtp_1 is 0.42 um wide. The flip-flops are now hand-drawn, an
   armed node and a set node with clock and reset devices of 1 to 4 um and weak keepers, fed by hand-drawn input
   inverters. The output pairs are inv_4 and inv_8, and the pump's inputs inv_4. The spreads fell to 1.4 ps
   (clock to Q), 2.7 ps (reset to Q) and 2 to 4 ps for the drivers.

Larger kit cells made the mismatch worse
   dfrtp_4 and clkbuf_4 keep the minimum-size inner stages of their _1 and _2 versions and load them with a larger
   output stage, so the slower inner edges spread further: 16 ps rms from clock to Q with dfrtp_4. They were not
   kept.

Pump switches overlapped after the faster inputs
   With inv_4 inputs the pre-drivers' nmos edges came 30 to 48 ps ahead of their pmos edges, so the vcp and dump
   switches of one pump were on together for up to 48 ps, and the dn pair of the first cut for 58 to 64 ps. During
   the overlap the current splits by the small voltage between dump and vcp, which mismatch sets. The pre-driver
   widths were set again by simulation at tt, so that each vcp switch turns on and off within 5 to 30 ps of its
   dump switch.

Up-dn current mismatch
   With the timing matched, the net current while both pumps were on still differed by up to 19 uA (6%) in a
   sample, which over a 440 ps pulse is 25 ps of error. The nmos reference branch (its pmos copy and the l = 1 um
   nmos beside the sink) now runs at 64 uA, one fifth of the sink, with twice the area, and buf_2 in place of buf_1
   shortens the pump pulse to about 380 ps at tt. The spread of the static error at vdd/2 fell from 14 to 7 ps rms
   (10 samples at tt, one-transient copy of the bench).

Dump buffer tails at four times their width moved the high end of the window
   Wider buffer tails lower the buffer's output resistance and so the dump offset, but the static error at
   vcp = vdd - 0.45 V moved from -10 to +17 ps and then to +33 ps with the retimed pre-drivers (tt). The tails are
   back at the first cut's widths, which gives -6, +2.6 and +3.9 ps at the three holds.

Mismatch samples over the pump bench's CPU budget
   A sample ran two 96 ns transients and took 100 to 105 s. It now holds each vcp for three cycles and reads the
   last, and takes the second transient at vdd/2 only, so a sample takes 44 to 56 s (tt, two at a time).

Slope read at 0.4 of the pump current
   In tt sample 6 the net charge rose by only 0.13 fC/ps between offsets of 0 and 7 ps, against 0.34 fC/ps
   elsewhere, so a secant over the predicted offset of 7 ps failed the bench's own slope check. The second point is
   now 40 ps beyond the predicted offset. A sample with such a step near zero reads its static error up to about
   3 ps low (6.9 ps against a zero near 10.2 ps at vdd/2 in that sample).

Mismatch sample 4 at ss_hot no longer stops
   The old bench kept the second pump, which only serves the DC current sweep, in every transient, and the time step
   collapsed at the branch of its dn control source. The sweep now has a deck of its own and the transients hold
   the one pump that the PFD drives. Sample 4 at ss_hot runs to its end (20.2 ps). The failing node was not probed
   further.

Static error still near its row at ss_hot
   With the hand-drawn PFD and the retimed pre-drivers the nominal static error is -5.9 to +3.9 ps over the window
   at tt but -8.0 to +19.0 ps at ss_hot, where the end at vdd - 0.45 V reads high. The pre-drivers were timed at
   tt, and at ss_hot the dn vcp switch turns on about 50 ps after its dump switch turns off. Moving that edge by
   widening or narrowing single pre-driver devices shifted all three holds together and left their 24 ps spread,
   and the first cut's pre-drivers give -9.5, -13.4 and +3.8 ps there with the new PFD. The worst of 10 samples at
   ss_hot is 39.3 ps (sample 2, low end of the window), so the row holds with under 1 ps to spare.

Flat net charge near zero offset in some samples
   With the 40 ps secant step, tt sample 9 still fails the bench's slope check: the net charge at vdd/2 moves from
   -1.38 to +1.88 fC between offsets of 0 and 44 ps, 0.23 of the pump current, where the nominal circuit gives
   about 1.0. tt sample 6 showed a smaller form of it (0.4 of the slope between 0 and 7 ps). The PFD bench's gain
   error near zero is 1.0 to 1.5% in the nominal circuit at every corner, so the flat region comes from mismatch,
   in the hand-drawn flip-flops or in the retimed pump pre-drivers. It is not found yet, and the mismatch row fails
   at tt until it is.

Flip-flop started set and the dump node discharged
   The flat region was not in the pump's slope. A copy of the bench deck for tt sample 9 that saved the PFD and
   pump nodes showed the operating point with q_up set, q_dn and reset at 0.75 to 0.8 V, and the dn flip-flop
   disarmed, so it missed the first fb edge. The up switch stayed on for the whole first reference cycle while the
   dn dump switch drew 320 uA from the dump node, which sat at 0.03 V until 11 ns and reached vcp only near 20 ns,
   inside the cycle that is read. The charge shared at the switch nodes during that recovery depended on where each
   run's operating point fell, so the two transients of the slope read disagreed (-1.38 fC at 0 ps, 1.88 fC at
   44 ps, against 15.5 fC at 44 ps in a run whose dump node had
   settled). The low keeper on each set node is now in series
   with an nmos on the flip-flop's own clock, so a set flop is held only while its clock is high and the one DC
   state is cleared. The node floats for at most half a reference period during acquisition. tt sample 9 now reads
   -4.7 ps at vdd/2 and starts with the dump node at 0.89 V. Every sample runs to its end (pump bench, schematic,
   10 samples): the worst is 26.7 ps at tt (sample 4), 25.3 ps at ff_cold (sample 4) and 37.9 ps at ss_hot
   (sample 10, window high end), so ss_hot still has only 2 ps to spare. The nominal static error is 6.0, 19.1 and
   8.8 ps at tt, ss_hot and ff_cold (5.5 and 19.0 ps before at tt and ss_hot),
   and the PFD bench still gives no dead zone and a correct pd_wide at the three corners.

Measurement code
----------------

Spur ripple read low by a drift fit
   The first Python spur measurement removed vctrl's slow drift with a least-squares line over the window, which
   also took out part of the ripple's own fundamental when the window held few periods. The drift is now the line
   through the means of the first and last reference periods, and the spur at tt moved from -79.534 to
   -79.501 dBc (pump bench, schematic). A known-answer test with a set ripple on a ramp covers it.

Swapped quadrature phases read as perfect quadrature
   With ph90 and ph270 exchanged, every spacing is still 90 degrees modulo the period, so the first spacing
   function reported no error. It now orders the four edges within one period and stops with "phases out of
   order" when they do not follow ph0, ph90, ph180, ph270. A test with the two phases swapped covers it.

Controller
----------

force would not compile
   force is a reserved word in SystemVerilog, so Icarus rejected the port list of pll_ctrl. The port is named
   force_en in the RTL and drives the pump's force input.

Register writes lost in reset
   The logic bench issued its first writes while rst_n was still low, so auto_relock stayed clear and the relock case
   never restarted its search. The bench now starts register operations after reset is released.

Snapped fb_half edges merged during the search
   The case that puts fb_half's edges on clk_ctrl's sampling edge moved every edge to the nearest reference edge
   from reset on. Away from lock two edges can land on the same reference edge and cancel, so the search read low
   counts and never locked. The edges are now moved only from lock on, which is the condition under test.

COUNT left on its high byte
   A single read of COUNT after reset advanced it to the high byte, and the later pair read the two halves swapped
   (512 read as 0). COUNT is always read in pairs, and the bench's register case does so.

Lock time never settled at one reference position
   On the typical plant at 124.93 MHz the loop locks on code 8 at vctrl 0.76 V, where the plant's pump is 11%
   unbalanced, and the static phase error is -20.3 ps. An absolute 20 ps limit is then never met. The model bench
   now judges settling about the loop's own static error (the mean of its last microsecond), since the static error
   has its own row.

make bench-NAME did nothing
   The bench targets were listed as phony and made by a pattern rule, and make applies no pattern rule to a phony
   target, so every bench-NAME answered "Nothing to be done". The targets are now a static pattern rule over the
   bench list, which includes reset and logic.

Watchdog case slipped its own count window
   The logic case watchdog_quiet_in_lock moved fb_half later in eighths of clk_ctrl's period every 0.6 us and then
   snapped it by up to 1.5 periods, 3.5 reference periods in all within about 7 us. With C1 forced faster at
   start-up, lock came 0.4 us later at 121.875 MHz, one count window caught 2.5 periods of the moves, read 510,
   and lol rose. The case now holds each phase for longer than a count window, so no window sees more than one
   move, and takes the rise of lock_stable inside the longer run as the one expected change.

Restart counted on from a stopped window
   Writing CTRL enable 0 during a count window stops fb_half with bias_en, and the counter's fb_half side, which only
   rst_n cleared, kept the window's enable and partial count. With the oscillator back 3.58 us after bias_en rose, and
   the first window opened 3.12 to 3.28 us after the write, that window counted on from the stopped one. On the model
   fitted at ss_hot the logic case restart_late_oscillator read 573 at 125 MHz and 611 at 128.125 MHz after writes
   back to back, against full windows of 490.4 and 478.4, so the search read code 8 as fast and ended on band 9 with
   cal_fail, where a fresh lock takes bands 3 and 1 (logic bench at commit f93c377). The model's bands run on past the
   rails, so band 9 still locked there, at vctrl 2.73 and 3.65 V, and the case checks vctrl against the pump window as
   well. An abort now clears the fb_half side at once through a clk_ctrl flip-flop and the side's release
   synchroniser, and the next window opens no sooner than 8 cycles after it. The case then reads 440 and 419 and
   relocks on bands 3 and 1 within 21.8 and 25.6 us of the write (``signoff sim signoff/pll.toml logic`` at commit
   2f5f3d2, every case passed).

Oscillator after the controller
-------------------------------

K_VCO fell at the top of the window with the wells off vctrl
   With the wells on their own node and the coupling at 11 Cmax, the taps at 0.1, 0.33 and 0.75 of vdd left two
   slices' steps below the pump window. K_VCO fell from 152 to 95 MHz/V across the window in band 7 at tt, and from
   92 to 184 MHz/V over the used bands and corners (tuning bench, schematic). Under the swing each slice's step sits
   about 0.6 V below its tap, which the 2f ripple on the old wells had blurred. The taps are now 0.22, 0.55 and 0.86
   of vdd with slices of 60, 40 and 68 devices, and K_VCO runs 101 to 156 MHz/V over the used bands and corners.

Floating wells doubled the drift
   With the wells fed through their resistor and nothing else on their node, the tank's common mode no longer
   reached the varactors, and the drift from -40 to 125 C at a fixed code grew from -7.4 to -15.3 MHz at ss_hot in
   band 6 (side runs of the drift bench's points). The drift margin fell to 1.8 MHz against 3. A MIM of 1 pF on the
   wells' node brings the drift to -9.2 MHz and the margin to 9.0 MHz, and keeps vctrl within 10 mV of ripple at
   every corner. 2 pF gave -6.1 MHz, but a linear loop worked out beside the benches gave about 0.5 dB more peaking
   at the top of K_VCO with that much capacitance behind the well resistor, so 1 pF was kept.

Settled start moved the first pre-roll again
   Starting the loop deck with vb_osc and the varactor gates where the swing leaves them, as the tuning bench does,
   put the first pre-roll 1.6 to 2.2 MHz low and cost three pre-rolls at every corner, as it had before the
   oscillator changed. The start was dropped, and the presets come from the bench's own first pre-rolls, which are
   now on target at every corner (0.05 to 0.11 MHz off).

Varactor gates started at vdd after standby
   With bias_en low the ladder's foot switch was off, so the taps and, through the feeds, the varactor gates rose
   to vdd. After enable the gates came back with the feeds' time constant, and the oscillator ran 115 MHz low
   decaying over 1.48 us (band 8 at vdd/2 and ss_hot, a 1.6 us run from the off state against a twin started with
   the gates on their taps, schematic with the extracted quad_gen). Over the first search window that is 4.5 MHz,
   0.57 count low, and 0.47 count at tt (137 MHz decaying over 1.31 us). The ladder now stays on in standby, for
   10 uA, and the twins started on the taps settle to within 0.011 count (ss_hot) and 0.003 count (tt) of their
   final frequency over the same window.

Lowest band above 3.9 GHz with slow transistors and fast passives
   At the ss_fast_passives crossing (ss, 125 C, 1.71 V, low resistors and capacitors) the tuning bench read bands
   from 3.904 to 4.477 GHz, so osc_low misses by 3.7 MHz (``signoff sim signoff/crossings.toml vco_tune``, commit
   401d4e1, schematic with the extracted quad_gen). The MIM bank and couplings at their low corner lift the range by
   about 330 MHz against ss_hot (3.572 to 4.194 GHz), and slow transistors at 125 C add the least device
   capacitance. The other crossings hold, but ff_slow_passives reaches only 4.113 GHz at the top, so a shift of the
   range alone would leave under 10 MHz at either end and the bands need a wider range. Not fixed. The case stands
   as a row of ``signoff/crossings.toml`` at that corner.

Loop model after the wells' own node
------------------------------------

Third-order fit missed the filter by a third
   Once the varactor wells sat on their own node behind the well resistor and about 2.4 pF, the model bench's fit of
   R1 C1 C2 R3 C3 missed the filter's .ac by 33.7% at tt and the bench stopped. The fit now takes R4 and C4 as well,
   from a fourth probe at the wells, and misses by 0.02 to 0.07% over the corners. R4 fits at 1.03 kohm at tt
   (0.88 at ff_cold, 1.21 at ss_hot) and C4 at 2.03 to 2.64 pF across the pump window (model bench, schematic).

Edge model four times slower with the doublet
   The slow state first went through divided differences of exp for every filter mode at every step, and the
   per-call cost of the small arrays made 2000 reference periods take 5.2 s against 1.3 s. The lock runs took 84 s
   in place of 22 s, and the bench 388 s of CPU at tt. The filter now moves on its modes as vectors, only a mode
   whose rate meets the slow state's goes through divided differences, and the figures came out the same to their
   last printed digit.

pd_wide threshold moved with the time step
   With 20 ps steps the bisection read the late threshold at tt one step higher (540 to 550 ps) than with 10 or
   5 ps steps (530 to 540 ps). Its runs take 10 ps steps. alterparam with reset re-read the deck and the kit's
   models, about 2 s a run, so fb's source is moved by alter instead.

pd_wide threshold moved with the solver
   KLU with full partial pivoting in every transient deck of the model bench cut its CPU by a quarter (564 to 422 s
   at tt, 540 to 411 s at ss_hot, 674 to 542 s at ff_cold, signoff sim on a loaded machine, schematic with the
   extracted quad_gen) and left every figure within four digits, except pd_wide at ss_hot, whose bisection read
   both thresholds one 20 ps step later (544.7 and 565.3 ps against 524.7 and 545.3 ps), so the dead pump's hidden
   offset moved from 0.258 to 0.268 MHz. The threshold sits on a step's edge there. The oscillator table and the
   shares deck keep KLU, and pd_wide keeps Sparse.

Slice shares read to six digits
   echo prints six significant digits, so a 4 GHz frequency read to 10 kHz against 350 kHz for one slice's 20 mV.
   The share deck prints each span in whole picoseconds and the rest. meas itself keeps seven digits, 1 fs in each
   time, so a share reads to about 0.13 MHz/V, and one above -0.2 MHz/V is read as zero (slice 0 at ss_hot reads
   1.1 MHz/V).

Buffers and standby
-------------------

Gated feedback skewed the duty cycle
   The first enable put an nfet in each self-biased inverter's feedback resistor and a pull-up on its input. The
   drive stage's input swings nearly rail to rail, and the nfet passes its low half better than its high half, so
   the bias point moved below the threshold and the duty cycle was 7.8% off at tt and 10.3% at ss_hot (quad
   bench, scratch copies). A transmission gate still left 2.8%. The self-biased stages now have a foot in their
   nmos source and a pull-up on their output, and the feedback is untouched.

Foot slowed the output's rise
   A foot of 3 um under the drive stage slowed its fall, which is the output's rise, to 80 ps into 50 fF at tt and
   97 ps at ss_hot, and moved the duty cycle 2.5 to 3.6% off. The drive stage is now 2 and 4 um with an 8 um foot,
   which gives 76 and 90 ps, as before the enable. The first stage keeps a 2 um foot, which balances the duty cycle
   best (1.1% at tt).

Floating nodes drew crowbar current in standby
   The first operating point of the whole IP with bias_en low found 94 uA in the PFD and 44 uA in the TSPC divider
   at ff_cold. A flip-flop's set node and the TSPC stages' outputs hold their state only dynamically while their
   clocks are low, so with the clocks stopped they drift to mid-rail and the inverters after them conduct. A pull-up
   on each TSPC output now parks it high. Three fixes in the PFD were tried. Holding its reset through an and-or cell
   in place of the and2 met 20 uA at every corner, but put the worst of the 10 mismatch samples of the pump bench
   at ss_hot at 43 ps, against the specification's 40 ps, and that sample read +4 to +18 ps with the and2 (pump
   bench copy). Pull-ups on the set nodes fought the set path of a flop left armed with its clock input high
   (about 110 uA). A pfet that cuts the arming path stopped the flops from arming at ff_cold. Operating points of
   the whole IP also settle in different states with different shunts on the nodes (0.02 to 117 uA at tt). The PFD
   is left as it was and the off current stays in signoff/pending.

Standby operating point voided at the cold crossings
   At ss_cold and ff_slow_passives the off bench's operating point converged (28.5 and 30.2 uA) only through dynamic
   gmin stepping, during which the varactor model's log(cosh()) took an argument of 16167 and ngspice printed an
   error, which voids the run (``signoff sim signoff/crossings.toml off``, commit 401d4e1). Source stepping in place
   of gmin stepping, no first Newton pass, a higher iteration limit, a larger gmin and nodesets on the varactors'
   inner nodes each left the error in place (hand runs of the bench's deck at ss_cold). After the PFD's and the
   force leg's mends the same error voided ss_cold and ss_fast_passives, while ff_slow_passives ran (30.2 uA, commit
   8b51a95), so which crossing fails follows the solver's path. Not fixed. The bench has no row.


Pump at the window's top
------------------------

Static error of +19.1 ps at vdd - 0.45 V and ss_hot
   Two causes share it (pump bench copies at ss_hot, schematic). The pcascode diode (w = 16 um) leaves the pump
   source about 0.2 V, so at vcp = 1.26 V the source cascode falls into triode and the up current sags; a diode of
   24 um alone brought the error to +11.9 ps. The dump buffer holds dump 5.6 mV above vcp at 0.45 V and 14.3 mV below
   it at 1.26 V, because its single-stage followers have too little gain, and the switch nodes share that step at
   every pulse; an ideal buffer alone gave +6.1 ps. Three attempts followed. With the 24 um diode and the followers'
   pairs and mirrors at l = 2 um the nominal error was within 5.4 ps at every corner, but ss_hot sample 4 stalled in
   the pump bench's second transient. With the mirrors alone at l = 2 um it was -7.9, +2.9 and +8.3 ps at the three
   holds (8.3 ps worst over the corners), and the worst of 10 mismatch samples at ss_hot read 43.3 ps with the
   PFD's reset held by an and-or cell and 50.8 ps with the PFD as it was (pump bench, gear integration). With the
   24 um diode alone and the PFD as it was it read 45.1 ps. Changing a block reorders the samples' draws, and the
   spread of one sample's signed error at ss_hot is 19 to 26 ps, so the worst of 10 moves by several picoseconds
   between designs that differ little. The pump is left as it was (37.9 ps worst), and its headroom and matching
   stay in signoff/pending.

Mismatch sample stalled in the pump bench
   With 40 ps beyond the predicted zero, a pump of nearly no error puts ref's and fb's 40 ps ramps corner to corner
   in the second transient, and ngspice stalled there (ss_hot sample 4 of the first two attempts above); under trap
   the same sample also stopped on a time step too small 3 ns after an edge in its first transient. A step of 60 ps
   and gear integration ran every sample, but they change the bench's figures by a few picoseconds, so they were
   not kept with the pump as it was.

Loop's static offset from the reference's edge
   The loop bench drove ref with a 100 ps ramp through 50 ohm, while fb comes from the divider's inverter, and the
   pump and model benches drive both through kit inverters. The PFD's input inverters answer the two edge shapes
   differently: a copy of the pump bench's hold with these two drives put fb 27 ps ahead of ref at zero net charge
   at ss_hot, against +3.5 ps with equal drivers. The loop read -15.6 ps of static offset there and the model +4.9 ps,
   so model_agreement at ss_hot rose to 22.2% once the pump and buffers changed. The reference now comes through
   inv_1 and inv_2 on a supply of their own, and the source leads the pin by the drivers' delay, measured at the
   corner in a short run.

Static error at the window's top with slow transistors and fast passives
   At the ss_fast_passives crossing the pump bench reads +35.6 ps with the slow stated ref edge and +24.7 ps with
   the fast edge at vcp = vdd - 0.45 V, against -24.9 ps at 0.45 V, and the worst of 10 mismatch samples is 44.6 ps
   (sample 10, slow edge, 27.8 to 44.6 ps in all), over the specification's 40 ps (``signoff sim
   signoff/crossings.toml pump --samples 10``, commit 8b51a95, schematic). The slope over the window is the one
   seen at ss_hot (-22.3 to +10.1 ps) but steeper. Runs at ss_hot traced the top's error to the source cascode's
   headroom, and the receivers' delay moves most with the edge at ss and 125 C, but the crossing itself was not
   probed. Not fixed. The case stands in the
   mismatch row of ``signoff/crossings.toml``, with the pump's headroom and matching in ``signoff/pending``.

Layout of quad_gen
------------------

MIM clearance of the first buffer layout
  The first drawing kept unrelated met3 0.3 um from a MIM's bottom plate and failed the kit's KLayout deck, which
  asks 1.2 um (capm.2b), and Magic, which asks 1.34 um between capm and via2 (capm.11). Gate links to the MIM top
  plates now run on met4, and each bottom plate reaches vss through a met3 tab of its own.

Quadrature of the mismatch run on the first extraction
  On the first extraction the worst of 20 samples at ss_hot read 5.54 degrees against 5 (3.21 on the schematic), and
  the spacings' sigma rose from 1.3 to 2.2 degrees. The drawn wiring put 8 to 12 fF on each node of the buffers'
  self-biased inverters (drive, mid, sense, second), where the schematic had 1 fF. Runs on the schematic with those
  loads added one group at a time showed that the inverters' nodes, not the divider's outputs (34 fF each) or the
  CML stage's, set the spread, and that 33% more tail current in the divider did nothing (5.50 degrees). Both
  inverters were made twice as wide (with their feet), which brought the worst of 20 on the extraction to 3.32
  degrees, at 0.7 mW more at tt.

Extraction twice as slow to simulate
  Magic extracts each finger as a transistor of its own, 275 transistors where the schematic has 97, and the tuning
  bench took 510 to 710 s of CPU a corner on it (253 to 333 before). ``layout/merge_fingers.py`` joins the fingers of
  each transistor again, with their drain and source areas, and keeps every parasitic capacitor; the benches
  simulate that netlist. The 20-sample quadrature run read 3.32 degrees on it and 3.40 on Magic's own netlist at
  the same commit.

Loop's step settles below the model since commit 82d62fd
  In the design run of the whole sign-off at commit e6f86ef (extracted quad_gen) the loop's 100 ps phase step
  undershot to -33, -37 and -35 ps at tt, ss_hot and ff_cold where the model undershoots to -15, -13 and -23 ps, so
  model_error_pct read 18.1, 25.1 and 13.4% (7.4, 15.6 and 13.2% at commit 82d62fd) and ss_hot misses its 20%. A
  run at tt on the schematic at the same commit read the same 18.1%, and so did one on the extraction without the
  new 4 fF on fbclk, so neither the extraction nor that load is the cause. A run at tt on the schematic with the
  buffers' inverters at their old size read 18.0% too, so the doubling is not the cause either. Since commit 82d62fd
  the only other change in the schematic is the removal of the wire loads of quad_gen, cml_div2 and cml2cmos, and a
  run at tt on the schematic with those 23 loads put back read 7.3% (lock 19.9 ps, static offset -3.8 ps, one
  pre-roll, 1005 s of CPU), the figures of commit 82d62fd. The circuit's own change is a few fF, so the loop bench's
  trim is what moves: with the loads it settles after one pre-roll, without them or on the extraction it takes 4 to 5. The loop's trim now needs 4 to
  5 pre-rolls, whose successive readings give the oscillator a third of its gain, which points to a frequency that
  is still moving in the main run. Not yet mended; model_agreement stands in ``signoff/pending``.

Loop noise
----------

Noise points stalled past ph0's first inverter
   In the first noise deck at tt (schematic with the extracted quad_gen, by hand) every stage of ph0's chain and of
   the feedback divider had its input held by a fixture source. Once the first inverter's output was held, the
   operating point went through about 400 rounds of gmin stepping, and the dc sweep that finds the output
   inverter's trip point took about 2 s a point, so the deck ran 18 minutes and was stopped. The same stall came
   with the fixture resistor at 1 ohm in place of 1 mohm. The deck now holds only the divider, the buffer's input
   pair and its first inverter, which ran in seconds. The drive and output inverters, the tap and the TSPC's
   stages are left out of the estimate until their points are found another way.

Trip sweeps stalled with the stages' neighbours held
   The next deck held every node between the stages (ph0's chain, the tap and each TSPC stage's x, y, q and clock)
   at its value where the stage's output crosses in the divider deck's transient, freed the stage's output and swept
   its input in dc for the output's vdd/2. Run by hand at tt without the sign-off's ``.spiceinit`` it finished in
   35 s. Under the sign-off's settings (``ngbehavior=hsa``) the first held operating point took about 70 rounds of
   gmin stepping, and with ``rshunt=1e12`` the deck still stalled in the sweep for ck3's trip point after 5 minutes.
   The drive inverter sits at its crossing through its own feedback, and every stage after it now keeps its output
   held at its crossing as well, with .noise taking that hold as its input, so the input-referred noise is the noise
   current into the hold over the node's admittance, which is the free node's voltage noise. It read the same
   spectra as a separate .ac of the admittance (hand runs at tt, schematic with the extracted quad_gen), and the
   deck takes about 15 s of CPU with all 16 stages.

Held stages stalled the noise deck at ss_hot
   The first model bench at ss_hot with the held stages stopped in the noise deck after 15 minutes: the pump's
   second operating point failed gmin and source stepping and went to a transient op. A current sense (a CCVS on
   each stage's hold) caused it, since the deck's first two pump points without the senses solved in 2 s. Each held
   output is now read as the voltage across its 1 ohm hold. The deck then finished, but the operating points of q2
   to q4 still fell back to a transient op, because fbb sat high at their crossings and clocked the counting
   flip-flop into a state that no dc method solved. The stages before fbb's own now hold it low, where it rests
   between fb's edges, which moved q4's noise by 0.6% and left no transient op (hand runs at ss_hot, schematic with
   the extracted quad_gen, 22 s of CPU).

Every stage held in one deck hung under the fault
   The noise deck with all 16 stages held at their crossings ran in 15 to 22 s at every corner, but in the
   ``.ci/run`` at commit 138da0b the fault fault_circuit_model (the pump's reference resistor at half its length) at
   ss_hot spent 26 minutes on the first pump point's operating point in that deck and did not reach the second before
   the bench's 40-minute time-out, so the fault's run gave no value. The deck with the 28 held nodes was withdrawn and
   the model bench went back to the three points of ph0's chain, which that fault ran before. The later stages wait
   for a deck of their own, apart from the pump's points.

Pump point stalled under the fault after a bias change
   The noise deck with ph0's three points stalled under fault_circuit_model at ss_hot in the first pump point's
   operating point, once the bias block gained a device and again once its replica's switch moved to the bypass
   timer (``.ci/run`` at commit befbf8f, and the faulted bench alone at commit 1b1f574). Dynamic gmin stepping, true
   gmin stepping and source stepping failed and the transient op did not finish, while a plain op of the same
   circuit solved in 3 s. The deck now puts a 1 Tohm shunt on every node (0.15 fA/rtHz at 125 C), with which the
   point solves by dynamic gmin stepping. The faulted bench then finished in 6.5 minutes and missed peaking at 3.38
   dB, and the nominal random jitter read 0.604 and 0.714 ps at tt and ss_hot, as before (commit 1e78c90).

Jitter integration refused the 3.9 GHz lock point
   The feedback divider's edges come at the reference, 121.875 MHz at 3.9 GHz, so the band's top of 62.5 MHz lay
   above half the edge rate and the folding of the edge noise stopped the model bench at tt and ss_hot. The sum of
   the folded images is even and periodic in the edge rate, so it now holds for offsets up to the edge rate itself.
