Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked
limits. Their arithmetic was done by hand and in Python from the kit's model files; no circuit was simulated in the
review. A second reading of the plan added cases S1 to S4. Each row gives the failing case, the fix now in the
design, and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the row
says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the varactor gates on the drains at vosc, the kit varactor's C-V step falls at vctrl of 0.18 to 0.47 V,
       below the pump window, so K_VCO varies 6 to 100 times over the window.
     - fatal
     - Varactor gates coupled to the drains through MIM of at least 5 Cmax and biased from a res_high_po ladder on
       vdd above vdd/2, three slices about 0.15 V apart, wells on vctrl.
     - ``vco_tune``: K_VCO over the window in 50 mV steps, its minimum, maximum and ratio, at every corner.
   * - 2
     - A search that keeps the highest code still read fast leaves up to 61 MHz of residual, all below vdd/2, and
       18 to 48% of references cannot lock in the window at ss_hot.
     - fatal
     - Keep the nearer of the final code and its neighbour from stored counts, count both edges of fb_half,
       residual budget 25 MHz, K_VCO 100 MHz/V within 20%.
     - Logic bench (case with the neighbour band half a count from target) and the model bench's reference sweep.
       The logic bench's case neighbour_half_count holds (logic.failures 0), and the model bench runs six lock
       positions a corner, both ends of the reference range and four across the band step at 4.0 GHz.
   * - 3
     - A frequency-only lock detector reads a railed or dead loop as locked.
     - serious
     - Phase lock detection from the pfd's sampler (``pd_wide``); lock after 64 clean cycles, loss of lock on 4 wide
       pulses in 16 cycles.
     - ``pfd`` bench prints ``pd_wide`` at 0, 100 ps and 2 ns either way, and the model bench its threshold of each
       sign at every corner (K4). The logic cases (pump disabled, railed loop, drift after lock) run in the logic
       bench as dead_pump_1mhz_fast, dead_pump_8mhz_slow and the like, and relock_auto.
   * - 4
     - A preset taken from another deck is off by MHz, and every MHz adds 16 to 26 ps to the last 10 cycles.
     - serious
     - The loop deck trims its own preset in a pump-disabled pre-roll until the offset is under 0.3 MHz and places
       the reference 100 ps ahead of the measured feedback edge.
     - ``loop`` prints ``preroll_offset_mhz``. The recorded run at 2.5 ps steps is pending.
   * - 5
     - With 40 ps of static phase error the last 10 cycles reach 61 to 67 ps against the 60 ps row.
     - serious
     - Static phase error designed to 25 ps; lock row budget 45 ps.
     - ``pump`` (``phase_error_ps`` at vdd/2 and both window ends) and ``loop`` (``lock_error_ps``,
       ``static_offset_ps``).
   * - 6
     - At the gain corner with ff_cold passives peaking reaches 2.05 dB, and 2.24 dB once the varactors' 0.4 to
       0.6 pF on vctrl is counted.
     - serious
     - Filter recentred (Icp 320 uA, R1 14 kohm, C1 36 pF, C2 0.9 pF). C3 is the oscillator's own capacitance on
       vctrl, which came out at 1.88 pF at tt (varactors and their well decoupling), so R3 is 2.66 kohm to keep
       R3 C3 at 5 ns; by hand this gives a phase margin of 54 degrees and 1.41 dB of peaking at tt, and at most
       1.74 dB over the gain spread of 0.7 to 1.44.
     - ``sizing/loop_filter.py`` and ``sizing/loop.py`` at typical; the model bench at the extreme lock points is
       the model bench at every corner, which prints bandwidth and peaking at the lowest and highest K_VCO of its
       lock points.
   * - 7
     - Windings of 0.6 and 1.35 nH end to end with 0.8 and 0.45 pF resonate at 5.04 GHz.
     - serious
     - Windings defined as coupled halves of 0.30 and 0.675 nH.
     - ``transformer``: differential and common-mode resonances, recovered k_DM and k_CM.
   * - 8
     - A search that ends on code 0 never counts code 0, so cal_fail is judged on the wrong band.
     - minor
     - An end code is counted once more; cal_fail compares the kept band's error with the reach at the lowest K_VCO.
     - Logic bench cases end_code_0, end_code_15, inside_band_0, cal_fail_beyond_band_0 and cal_fail_interior_gap.
   * - 9
     - With the bias off there is no fb_half, so a synchronously reset counter stays unknown.
     - minor
     - Asynchronous assertion and fb_half-synchronised release; COUNT is 10 bits.
     - Icarus reset test with fb_half and pd_wide held (``reset.unknown_outputs``).
   * - 10
     - Benches that repeat characterisation take 28 to 94 minutes of CI on 8 cores.
     - serious
     - A CPU budget per bench; each bench prints ``cpu_s``.
     - Every bench's ``cpu_s``; the CI run's total time.
   * - 11
     - clk_ctrl reaches 64.06 MHz and fb_half about 70 MHz at ff_cold with band 0.
     - minor
     - The flow constrains clk_ctrl at 15.6 ns and fb_half at 14 ns.
     - Flow bench; pll_ctrl has not been through the flow yet, and the item stands in ``signoff/pending``.
   * - 12
     - The paper's equation 3 reads about 3% low against the coupled model.
     - minor
     - Band positions placed from simulation of the coupled model.
     - ``vco_tune`` at tt prints band 0 and band 15 (``fmax_ghz``, ``fmin_ghz``) against the band-set budget.
   * - 13
     - Static phase error and quadrature budgets summed exactly to their limits; MIM units spread +17/-15%.
     - minor
     - Budgets given margin (25 of 40 ps, 3.5 of 5 degrees); band set to cover 3.84 to 4.16 GHz.
     - ``vco_tune``, ``pump`` and ``quad`` rows.
   * - S1
     - The lock sampler samples up and dn with delayed ref only. When fb leads ref, dn is already reset when the
       delayed ref arrives, so a dead pump with the oscillator 8 MHz fast shows almost no wide pulse and lock is
       declared falsely.
     - serious
     - The pfd samples up with delayed ref and dn with fb delayed by the same amount, and ORs the two into
       ``pd_wide``.
     - ``pfd`` prints ``pd_wide`` with fb leading by 2 ns. The logic cases with a dead pump and the oscillator
       1 MHz and 8 MHz fast and slow run in the logic bench and never hold lock.
   * - S2
     - One enable synchronised to fb_half makes the count move in steps of 2, so a locked loop can read 510 or 514
       and raise lol, and the search can tie between bands 29 and 6 MHz away.
     - serious
     - Rule for the logic: count rising and falling edges of fb_half separately, each gated by an enable
       synchronised on its own edge, and add the two.
     - Logic bench cases enable_at_sampling_edge_a and enable_at_sampling_edge_b.
   * - S3
     - Quadrature is judged on the schematic, so unequal routing of I and Q (2 ps is 1.4 degrees) and a layout with
       DRC or LVS errors would pass.
     - serious
     - quad_gen is drawn (``layout/quad_gen.py``) and signed off in ``signoff/quad_gen.toml`` of kind analog, with
       DRC (Magic and KLayout), LVS and the nominal quadrature at every corner on the extraction. Every bench of
       ``signoff/pll.toml`` that holds quad_gen, the loop included, simulates that extraction, and the 20-sample
       quadrature row is judged on it.
     - ``signoff run signoff/quad_gen.toml`` (drc, lvs, pex, quadrature_nominal and the fault fault_layout, whose
       crossed inputs of the ph90 buffer LVS catches) and the quadrature row of ``signoff run signoff/pll.toml``.
   * - S4
     - After a search at -40 C the fine range left (7 MHz at the lowest K_VCO) is far less than an LC tank's drift
       to 125 C, so lock is lost as the die warms.
     - serious
     - Drift of each used band over -40 to 125 C at a fixed code is to be added to the search residual, and K_VCO or
       the band steps resized until the fine range covers both.
     - ``vco_drift`` at tt, ss_hot and ff_cold (schematic) holds each used band's code and reads the oscillator at
       vdd/2 at -40 and 125 C. The drift is -2.2 to -16.7 MHz, falling as the die warms. Added to the 25 MHz
       residual it first fitted the reach at tt and ff_cold only. After the resizing of L3 the drift is -3.8 to
       -20.6 MHz and the least margin is 4.6 MHz at ss_hot (row drift_margin).

After the first loop
--------------------

The first loop was read again from its netlists, benches, lock transient and pre-roll logs, and from a whole CI run
on a fresh clone, which gave cases L1 to L9. A further reading of the changed plan gave V1 to V5. Figures in the last
column come from the sign-off run named in the datasheet's CPU table (schematic unless the model is named).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - pll_core added 4 fF a drain, 3 fF a gate and the TSPC's clock input that the tuning bench lacked, so the
       loop's pre-roll found the oscillator about 11 MHz below the tuning bench.
     - serious
     - Every load the tank sees sits in a leaf block (the vco's wire loads, tspc_div16's clock input, the bias and
       the filter), and the benches run the real tspc_div16 on fbclk.
     - A run of the oscillator inside pll_core with the pump off against the tuning bench at the same band and
       vctrl agreed within 0.05 MHz at tt and ss_hot (a study script, not committed). The loop bench's own tuning
       run gives the first trim, and one pre-roll reaches 0.3 MHz at every corner (``preroll_offset_mhz``).
   * - L2
     - The loop's static offset (mean of cycles 31 to 40) did not match the pump bench's signed static error.
     - serious
     - The model, started from the loop's own state, runs the same 100 ps step, and its tail less its own static
       offset is removed from the transistor run's last 10 cycles, which lie after the bias has settled.
     - ``loop.static_offset_ps`` against ``pump.phase_error_lock_ps``, the pump driving the loop filter from the
       loop's lock point (``.ci/run`` at commit 138da0b): -4.6 against -7.8 ps at tt, -11.8 against -16.6 ps at
       ss_hot and -6.4 against -9.3 ps at ff_cold, within 10 ps at every corner. The model's reset charge is taken
       against its own equal pulses from a pump held at the lock point.
   * - L3
     - The fine range missed the search residual plus drift by 1.2 MHz at ss_hot.
     - serious
     - Larger varactor slices (1.5 times the first cut) and bank units, so K_VCO at vdd/2 is 102 MHz/V or more at
       every corner.
     - ``vco_drift.margin_mhz`` and the project's row drift_margin (at least 3 MHz): 9.2, 4.6 and 15.3 MHz at tt,
       ss_hot and ff_cold.
   * - L4
     - Static phase error with mismatch reached 42.5 ps at tt and 43.1 ps at ss_hot, and one ss_hot sample
       stopped with a time step too small.
     - serious
     - Hand-drawn PFD flip-flops with larger output drivers, retimed pump pre-drivers, and the bench's current
       sweep moved to its own deck.
     - static_phase_error_mismatch at every corner: worst 26.7, 37.9 and 25.3 ps at tt, ss_hot and ff_cold, every
       sample run to its end.
   * - L5
     - The pump bench took K_VCO as a typed-in 100 MHz/V.
     - minor
     - The pump bench's nominal runs find the band nearest 4 GHz and measure K_VCO at vdd/2 with the tuning
       bench's oscillator deck, and mismatch samples run the static error alone.
     - ref_spur at every corner, with ``pump.kvco_mhz_per_v`` printed beside it.
   * - L6
     - Tuning points were read before vb_osc settled, 3 to 4 MHz high.
     - minor
     - Each point starts with the bias and varactor gate nodes where the oscillation leaves them.
     - Each band's points run in one transient from a fixture that holds vb_osc, the feeds, the taps and vctrl at
       their settled values and releases them before each read (``vco_tune.bias_offset_mv`` and
       ``feed_offset_mv``). Against long runs (``make settle-runs``, tools/settle_run.py) the bench reads
       -0.02 MHz at ff_cold in band 15 at 0.45 V (1 us), +0.22 MHz at ss_hot in band 0 at 1.26 V (1 us) and -0.10 MHz
       at tt in band 7 at 0.90 V (500 ns).
   * - L7
     - Spur and quadrature spacing were computed in the decks' control language without known-answer tests.
     - serious
     - Both are pllmeas functions behind post scripts.
     - ``tests/test_spur_quadrature.py``.
   * - L8
     - With the first filter, peaking reached 2.04 to 2.15 dB at the ends of the K_VCO range.
     - serious
     - Filter recentred for the new K_VCO: R1 11.5 kohm, C1 45 pF, C2 1.15 pF, R3 2.25 kohm, C3 the oscillator's
       own 2.2 to 2.3 pF.
     - ``model.bandwidth_mhz`` and ``model.peaking_db`` at the lowest and highest K_VCO of the lock points, at every
       corner.
   * - L9
     - CI failed on a slower machine: the tuning bench and the loop ran past 10 and 30 minute time-outs.
     - fatal
     - Time-outs at least 3 times the CPU time measured here; the loop's pre-roll runs on as its main run in one
       ngspice session, and the loop finds its operating point once (its floating nodes pinned at t=0); the model
       bench measures the window's ends only in the bands the reference range uses.
     - ``.ci/run`` prints every bench's CPU time, its time-out and the sum (``tools/cpu_table.py``). The loop (771 to
       847 s a corner) and the model bench (258 to 385 s) are still over their CPU budgets in the sign-off run at
       commit bab51c7 (loop_cpu and model_cpu in ``signoff/pending``).
   * - V1
     - CI at the plan's budgets came to about 296 CPU-minutes, over 120 minutes on 2 cores.
     - fatal
     - Model fitted from few runs, the loop refitting from its own pre-roll, pump samples without the spur.
     - The sum printed at the end of ``.ci/run``.
   * - V2
     - Widening the band set broke the step and drift budgets.
     - serious
     - Done with L3; the step and K_VCO budget lines give way to bandwidth and peaking at every lock point.
     - osc_low, osc_high, band_overlap, drift_margin, bandwidth and peaking at every corner.
   * - V3
     - The static offset figure held the step's tail of about -17 ps.
     - serious
     - As L2.
     - ``loop.static_offset_ps`` beside ``loop.tail_mean_ps``.
   * - V4
     - A dead pump with the oscillator 1.5 MHz off could declare lock.
     - serious
     - lock after 64 clean cycles, lock_stable after 1024 more, lol sticky, and lol when no lock comes within 1024
       cycles of release.
     - Logic bench cases dead_pump_1mhz_fast and dead_pump_1mhz_slow (lock_stable never asserts, lol ends set).
   * - V5
     - Stored fits in the logic bench go stale.
     - minor
     - The logic bench runs hand-written plants in ``tests/cases/plants``, each labelled as such; lock on each
       corner's fit is the model bench's.
     - ``logic.failures`` and ``model.lock_time_us`` at every corner.

After the controller
--------------------

The controller, the model and the three corners were read again from the blocks, benches, model and RTL and from the
logs of a whole CI run on a fresh clone, which gave K1 to K7. Pairs of oscillator runs, one with vctrl stepped by
20 mV and one without, measured the first case at each corner's loop preset before the fix. Figures in the last column are from the runs named in the datasheet
(schematic unless the model is named).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Each varactor gate was fed from a shared ladder tap through 40 kohm and coupled through 5.3 Cmax, so a step of
       vctrl reached the oscillator at 0.88 to 0.93 of its final value at once and the rest with 200 to 560 ns,
       inside the lock run. The model took K_VCO as a static slope and judged peaking at the lock points only, with
       no sampling. With the doublet, the window's K_VCO and 4.7 ns of sampling and divider delay a linear loop gave
       2.1 to 2.2 dB at ff_cold.
     - serious
     - Coupling MIM at 11 Cmax and xhigh_po feeds, so the slow part is about 5% with a time constant of 1.1 to
       1.7 us, more than a decade below the crossover. The model carries it as a state and the linear loop as a
       doublet. Bandwidth and peaking are judged over the pump window in every used band, with the PFD's sampling
       as half a reference period of delay and the dividers' measured delay. Filter recentred (R1 10.5 kohm, C1
       65 pF, C2 0.4 pF, R3 1 kohm, C3 0.5 pF).
     - ``model.kvco_fast_ratio`` and ``model.kvco_slow_ns`` at every corner, checked at tt against a 20 mV step in
       a transient (``make gain-step``). bandwidth and peaking over the window (2.46 to 4.11 MHz, 1.43 dB at
       most). model_agreement at every corner (6.2, 18.0 and 12.5% at tt, ss_hot and ff_cold).
   * - K2
     - The varactor wells sat on vctrl, which carried 128 to 215 mV at twice the oscillator's frequency, and the
       oscillator ran 47.6 MHz higher through the filter than with vctrl held at the same mean.
     - serious
     - The wells meet on a node of their own, decoupled by 1 pF and fed from vctrl through 1 kohm, which the model
       carries as a fourth filter section. Decoupling vctrl itself to 20 mV would take about 20 pF there (side
       runs: 54 mV with 5 pF, 17 mV with 20 pF at tt), which the loop cannot carry without a far larger pump and
       C1. Taps and slices were respread for the new bias of the varactors, and the band set moved with them.
     - ``loop.vctrl_ripple_mv`` (row vctrl_ripple of the project's own, 20 mV; 5.8, 2.9 and 9.8 mV). osc_low,
       osc_high, band_overlap and drift_margin at every corner.
   * - K3
     - pll_ctrl ran on clk_ctrl alone, so with no reference lock and lock_stable stayed high while the pump sank
       without end.
     - serious
     - A watchdog in the fb_half domain counts fb_half cycles between moves of clk_ctrl divided by 8. After 16
       quiet cycles it clears lock and lock_stable and sets lol, within 42 reference periods. The return of the
       reference is a loss of lock, and auto_relock restarts the search.
     - Logic cases reference_stops, reference_restarts and watchdog_quiet_in_lock. logic_reset (0 unknown outputs).
   * - K4
     - The model's pd_wide threshold was the reset delay plus a typed-in 250 ps, 100 to 350 ps wider than the
       transistors' window.
     - serious
     - The model bench bisects the threshold of each sign in its own PFD run at each corner, and the model reads
       pd_wide through it. The spread over corners is 1.44 times, so no replica of the reset path was needed. The
       dead-pump cases of the logic bench use the widest window measured.
     - ``model.pd_wide_late_ps`` and ``model.pd_wide_early_ps`` at every corner (535, 555 and 385 ps).
       ``model.dead_pump_offset_mhz``. Logic cases dead_pump_1mhz_fast and dead_pump_1mhz_slow.
   * - K5
     - The pump's static error at ss_hot rises to +19.1 ps at vdd - 0.45 V, where the source stack runs out of
       headroom and where the ss_hot loop sits after a cold search and warm-up. The worst of 10 mismatch samples is
       37.9 ps against 40.
     - serious
     - Not built yet. Three attempts are recorded in doc/failures.rst (section "Pump at the window's top"): a
       24 um pcascode diode with the dump followers' mirrors at l = 2 um held the nominal error within 8.3 ps at
       every corner, but the worst of 10 mismatch samples at ss_hot read 43 to 51 ps against 40 over three
       variants, so the pump is left as it was.
     - static_phase_error and static_phase_error_mismatch at every corner. The item stands in ``signoff/pending``
       as pump_headroom.
   * - K6
     - Each cml2cmos has four self-biased inverters with no enable, 24 in quad_gen, which draw 2.45 mA from 1.8 V
       with bias_en low.
     - serious
     - Four buffers in place of six: the feedback divider is clocked by a tap inverter on the ph0 buffer's drive
       node, and the other three buffers carry the same tap into a copy of its clock input. Each buffer keeps one
       self-biased inverter in its first stage (the other side of its CML stage carries a matched MIM) and one in
       its second. Both have a foot on bias_en and a pull-up on their output, so every stage rests at a rail with
       bias_en low. The varactor ladder and quad_gen's clock reference get a foot, and the TSPC's dynamic nodes are
       parked while bias_en is low. The pump's dividers and the PFD's flip-flops are not yet off or static with
       the clocks stopped (off_current in ``signoff/pending``).
     - ``off.current_ua`` from the off bench (no row yet). quad_gen's power, duty
       cycle and 20 to 80% edges into 50 fF (``quad.power_mw``, ``quad.duty_error_pct``, ``quad.rise_ps``,
       ``quad.fall_ps``) at every corner, quadrature (20 samples at ss_hot) and power in the loop.
   * - K7
     - Benches imported one another, and benches/model.py shadowed the model package.
     - minor
     - Shared deck code lives in the pllbench package. The model bench is benches/loop_model.py.
     - The benches run unchanged in CI. The 119 decks that the benches write were compared before and after the
       move and were identical.

After the layout
----------------

The work after the controller (the oscillator's slow gain and quiet control line, the watchdog, the measured lock
window, the buffers' enable, the drawn and extracted quad_gen and the controller's flow) was read again from the
tree and from a whole CI run on a fresh clone, which reproduced every figure of the README. Runs of the loop deck
open-loop, twins of its sequence with the pump held off, the loop at tt with ref slowed by an RC on its pin, and
short runs of the tuning deck for the devices' largest voltages gave P1 to P8.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The loop deck starts from its operating point, and nodes that settle under the swing for microseconds were
       still moving in the main run's window. With the pump held off, the oscillator fell by 1.21 kHz/ns at tt and
       2.04 kHz/ns at ss_hot there, about 12.6 ps of lag per kHz/ns in a type-II loop, and the trim took 4 to 5
       pre-rolls, which read gains of 14 to 383 MHz/V.
     - serious
     - The loop bench holds the varactor feeds and the ladder taps at their operating point, and vb_osc at its
       replica plus the offset at which it settles in this deck, until 60 ns, once the swing has built up, and
       holds the filter's pump side at the preset through each pre-roll. The offset is a numerical charge error of
       ngspice at the pair's gates at the benches' 5 ps step and default tolerances (20.4 mV into the 240 kohm
       filter at 5 ps and 0.8 mV at reltol 1e-5 in a one-device deck), not a gate current, since the kit's FET models
       have none. The presets were found again from the settled start, and the trim takes one pre-roll.
     - ``loop.drift_khz_per_ns`` (the oscillator's slope over the first pre-roll, pump off) with the row drift of
       the project's own (-0.2 to +0.2 kHz/ns) and ``loop.prerolls`` at every corner; model_agreement, lock and
       lock_tt at every corner.
   * - P2
     - With no reference edge the dn flip-flop stays set, the pump sinks into C1 and vctrl reaches 0 V within about
       200 ns, and lol comes only after 328 to 345 ns. A varactor then sees 2.36 V (band 0) and 2.29 V (band 15) at
       ff_cold, where the kit's documentation gives its model to 2.0 V ("1.8V accumulation-mode MOS varactors",
       operating voltages).
     - serious
     - Not built yet. The pump is to stop once one side of the PFD has waited more than a reference period, so that
       vctrl holds, and a bench of the devices' voltages over the modes is to hold every device inside its range.
       The item stands in ``signoff/pending`` as reference_loss.
     - A bench of device voltages over vctrl from 0 to vdd, the end bands and bias_en low at ff_cold, and a loop
       run with the reference stopped after lock (not built).
   * - P3
     - The loop's static offset at the pins followed ref's edge: with fb rising in 106 ps from the TSPC, ref at
       42, 153, 217 and 407 ps (20 to 80%) read -16.1, +21.3, +35.4 and +64.2 ps at tt, while the pump bench and
       the model drove both inputs through equal kit inverters. The 16 to 20 ps by which the transistor loop's step
       settled below the model's came from the difference.
     - serious
     - ref and fb pass through the same four-stage receiver in the PFD. Its first stage (an lvt pfet of 4 um at
       l = 0.35 and an nfet of 12 um at l = 0.25) is lightly loaded and switches 91 to 98 mV under vdd/2 at every
       corner, which cancels most of the overdrive that its load needs. The ref port is stated as a 0 to vdd clock
       with a 20 to 80% rise of 100 to 400 ps from 50 ohm, and fb from the divider rises in 277 to 344 ps, inside
       that range. The pump bench drives ref with both stated edges and fb through a copy of the divider's output
       stage, and the model's pump-and-PFD and pd_wide decks drive the PFD the same way.
     - ``pump.static_error_slow_edge_ps`` and ``pump.static_error_fast_edge_ps`` at every corner, whose worse is
       the figure of static_phase_error and static_phase_error_mismatch; the loop's static offset against the pump
       bench's lock-point read (L2); model_agreement at every corner (6.3, 5.8 and 7.7% in the ``.ci/run`` at
       commit 138da0b).
   * - P4
     - The 50-sample pump run at ss_hot read a sigma of 11.6 to 13.4 ps at each point of the window and 3 of 49
       samples over 40 ps (45.5 ps worst). The reset pulse is 375, 489 and 304 ps at tt, ss_hot and ff_cold, and
       any up-dn mismatch acts over it.
     - serious
     - Not built yet. The spread's sources are to be found first (the samples run with the pump's and the PFD's
       mismatch apart), then the reset pulse cut to what the switches need. The item stands in
       ``signoff/pending`` as static_error_spread.
     - The 10-sample row at every corner, and the 50-sample run at ss_hot recorded again in the datasheet.
   * - P5
     - The controller's first wait was sized for C1 charging through R1 and the force divider in 0.86 us, where the
       filter as built takes 1.33 us at tt and about 1.8 us at ss_hot, so from C1 at 0 V the first search window
       read 0.4 to 0.9 count low. The model started C1 at vdd/2.
     - moderate
     - The pump's force divider is two 6 kohm legs switched by force that meet on vcp, so it draws nothing outside the
       start, and an lvt nfet in the filter bypasses R1 while force is high. C1 charges from 0 V with a time
       constant of 0.16 to 0.29 us over the corners. The varactor ladder stays on with bias_en low (10 uA), since
       with its foot off the varactor gates rose to vdd and came back over 1.3 to 1.5 us, which read the first
       search window 0.5 to 0.6 count low. The model forces the filter through the same path and starts its lock
       from C1, vcp, vctrl and the wells at 0 V.
     - ``model.lock_time_us`` at every corner from the off state; the logic bench and the reset test.
   * - P6
     - random_jitter had no figure in CI, since the noise estimate and the phase-noise bench were never merged.
     - serious
     - The model bench estimates random jitter from the oscillator's ISF and .noise with its slow nodes (vb_osc and
       the varactor feeds) and the tank's common mode, the pump's .noise at its duty, the filter resistors and the
       first switching points of ph0's chain, and the vco_pn bench prints the oscillator's phase noise in each
       corner's lock band. The dividers' later stages are not in the estimate (``signoff/pending``,
       divider_noise_points).
     - random_jitter 0.605, 0.714 and 0.523 ps (model bench, see the datasheet's jitter budget for the runs);
       vco_fom -187.0, -184.6 and -188.5 dB and flicker_corner 85.9, 62.8 and 113.9 kHz (vco_pn in the ``.ci/run``
       at commit 138da0b), all estimates.
   * - P7
     - The datasheet gave the loop's and the model's time-outs as 3300 and 1500 s where ``signoff/pll.toml`` had
       95 and 30 minutes, and the lock time as 26.2 us where the run read 26.0 us. ``make loop`` overwrote the
       committed lock plot with a label that said "schematic" where quad_gen was extracted.
     - minor
     - Every figure and time-out in the README and the datasheet is taken from the run it names. ``make loop``
       draws its plot into ``build/`` unless ``LOCK_PLOT`` names the committed one, labelled with the extracted
       quad_gen.
     - The README's and the datasheet's figures against the fresh-clone run named there.
   * - P8
     - The pair's gate swings past the 1.95 V to which the kit's documentation gives the 1.8 V FET models: 2.04 V
       above its drain at ff_cold in band 11 at the lock point, 1.92 V at tt, 2.07 V at the control rails at
       ff_cold, and a varactor sees 2.36 V and -2.17 V at the rails.
     - serious
     - Not built yet. The swing is to be held inside the range at every corner (a gate centre-tap bias that falls
       where the swing is largest, or an amplitude loop), with the start-up gain kept at ss_hot. The item stands in
       ``signoff/pending`` as device_range.
     - The device-voltage bench of P2 at every corner, in the lock band and the end bands (not built).

Restart through CTRL
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a CTRL restart at ss_hot the tank returned 3.59 us after bias_en, past the first window, and the
       counter resumed a frozen count.
     - serious
     - Timer emptied when bias_en falls, counter cleared on abort.
     - restart row, logic restart cases.
