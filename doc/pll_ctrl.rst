Controller (pll_ctrl)
=====================

pll_ctrl is synthesisable SystemVerilog in rtl/ (pll_ctrl.sv with pll_ctrl_counter.sv, pll_ctrl_lock.sv,
pll_ctrl_watchdog.sv and pll_ctrl_sync.sv). It runs on clk_ctrl, the reference divided by 2, except for the fb_half
sides of the counter and the watchdog, and every flip-flop is reset asynchronously by rst_n.

Operation
---------

Reset enables the bias and forces vcp to vdd/2, with the pump off and R1 bypassed, so the force divider charges C1
from 0 V with a time constant of 0.16 to 0.29 us. After 192 clk_ctrl cycles (3.1 us) the band search starts from
code 8. The oscillator's swing and vb_osc are back within 0.31 us of bias_en rising after any off time, one cycle
included, and the rest of the wait covers the varactor nodes, which the swing pulls at start-up and which return
over about 1 us. Each of the search's four decisions sets a trial bit, waits 8 cycles and counts both edges of
fb_half over 256 cycles, so 512 counts are on target. A count above 512 keeps the bit. The search keeps whichever of the final code c and c + 1 counted nearer
to 512, and a search that ends on code 0 or 15 counts that code once more. cal_fail is set when the kept count is
more than 4 counts (31 MHz) from 512. Force is then released and the pump enabled.

The counter runs in the fb_half domain. Rising and falling edges are counted separately, each gated by the window
enable synchronised on its own edge, and added. The result is read after a toggle from the fb_half domain crosses
back, and a window with no toggle within 32 cycles reads 0, as from a dead oscillator. The toggle is taken only while
a result is awaited. The fb_half domain is cleared at once by reset and by every abort of a window (CTRL enable
written 0, a loss of lock in tracking, or the watchdog's flag), and leaves the clear on fb_half's own edges.
fb_half stops with bias_en, so without the clear a window cut short would keep its enable and partial count and pass
them to the next window. After an abort the next window opens no sooner than 8 cycles later, by when the fb_half
domain has left the clear if fb_half runs at 0.4 of clk_ctrl's frequency or more. An oscillator that returns after
a window has opened is counted from its return, less the two rising edges that the release takes, so that window
reads low.

While the loop runs, pd_wide is synchronised and sampled on every clk_ctrl rising edge. lock is asserted after 64
cycles in a row with no wide pulse, and lock_stable after 1024 more. Once locked, 4 wide pulses within 16 cycles or a
count window (started in lock) more than 1 count from 512 sets lol and clears lock. A loop that has not locked
within 1024 cycles of its release sets lol as well. lol is sticky. With auto_relock set, lol restarts the sequence
from the reset wait, and lol stays set.

Reference watchdog
------------------

With no reference clk_ctrl stops, and every clk_ctrl flip-flop with it, while the pump sinks without end and the
oscillator falls 2 to 3%. The watchdog runs on fb_half, which runs while the oscillator does. clk_ctrl divided by 8
makes a toggle that moves every 4 clk_ctrl cycles (8 reference periods); it is synchronised on fb_half, and a move
is seen on the third fb_half rising edge after it (the fourth if the first flip-flop's sample is late). A 4-bit
count of fb_half cycles since the last move seen sets a flag, a flip-flop of its own, after 16 cycles with no move.
The flag clears lock and lock_stable and sets lol at the outputs, each of which is one gate of the flag and the
clk_ctrl-domain value, so they move without clk_ctrl. Sampling clk_ctrl itself on fb_half would read a constant in
lock, where the two run at one frequency with a fixed phase; the toggle moves whatever that phase.

With fb_half at r times clk_ctrl's frequency, at most ceil(4r) + 1 fb_half edges pass between moves seen, so the
count reaches at most ceil(4r) and the watchdog trips only beyond r = 3.75 (and misses moves only below r = 0.25).
In lock r is 1 and the count reaches 3 or 4; in the search fb_half runs at a band's frequency, up to about 10% away
(r = 0.9 to 1.1), and the count reaches 4 or 5, a third of the time-out. The logic bench reads 3 in lock at eight
phases and with fb_half's edges on clk_ctrl's, at both ends of the reference range, and 4 in the search and with
band 0 held 10% fast.

Detection takes at most 20 fb_half periods from the last reference edge: the toggle's last move comes at or before
that edge, is seen within 4 fb_half edges, and 16 more set the flag. fb_half runs at half the reference in lock and
up to 3% slower once the pump has sunk vctrl, so the worst case is 41.2, at most 42, reference periods: 345 ns at
121.875 MHz and 328 ns at 128.125 MHz. At the least it takes 29 reference periods, when the last move came 3.5
clk_ctrl cycles before the last edge. The logic bench, stopping the reference just after a move at 121.875 MHz,
reads 37.3 periods (306 ns).

When clk_ctrl returns, the flag is synchronised into its domain and its rise is taken as a loss of lock in any state
but off: lol is set and held, the lock detector is held clear while the flag is seen, a count window in progress is
dropped (the search counts its trial again), and with auto_relock set the sequence restarts from the reset wait. The
flag clears on the second move seen after the return, at least 4 clk_ctrl cycles after the first rising edge, by
when lock and lock_stable have been cleared and lol set in the clk_ctrl domain (on its third rising edge), so no
output moves then. Without auto_relock the sequence carries on, and in tracking lock returns after 64 clean cycles,
as after any loss. With bias_en low there is no fb_half and the watchdog stands still. The watchdog's fb_half side
leaves reset on fb_half's own edges, as the counter's does.

Ports
-----

=========== ========= ===== ================================================================
Port        Direction Width Function
=========== ========= ===== ================================================================
clk_ctrl    input     1     reference divided by 2 from the pfd (60.9 to 64.1 MHz)
rst_n       input     1     asynchronous reset, active low
fb_half     input     1     feedback divided by 2 from tspc_div16, both edges counted; the
                            watchdog's clock
pd_wide     input     1     the pfd's lock sampler, synchronised inside
reg_addr    input     2     register address
reg_wdata   input     8     write data
reg_we      input     1     write strobe, taken on the clk_ctrl rising edge
reg_re      input     1     read strobe, needed only for COUNT
reg_rdata   output    8     read data of the addressed register (combinational)
band        output    4     band code to band0 to band3 (code 0 is the highest frequency)
force_en    output    1     to the pump's force input
cp_en       output    1     pump enable
bias_en     output    1     bias enable
lock        output    1     phase lock; low while the reference is stopped
lock_stable output    1     lock held for 1024 further cycles; low while the reference is
                            stopped
lol         output    1     loss of lock, sticky; high while the reference is stopped
cal_fail    output    1     the kept band is beyond the fine range
=========== ========= ===== ================================================================

Registers
---------

A write sets reg_addr, reg_wdata and reg_we for one clk_ctrl cycle. A read sets reg_addr and samples reg_rdata
before the next rising edge. COUNT is read in pairs with reg_re high: the first read returns bits 7 to 0 of the
last count and holds bits 9 and 8 for the second. The reset values are CTRL 0x01, BAND 0x08, STATUS 0x10 and
COUNT 0x00.

========== ====== ==========================================================================
Register   Bits   Function
========== ====== ==========================================================================
CTRL (0)   0      enable: writing 1 from 0 restarts the sequence and clears lol and cal_fail,
                  writing 0 turns the PLL off
CTRL (0)   1      auto_relock
CTRL (0)   2      band_override: the next start skips the search and the band follows BAND
BAND (1)   7..4   override code (written through bits 3 to 0)
BAND (1)   3..0   band in use (the found code once the search ends)
STATUS (2) 0      lock
STATUS (2) 1      lock_stable
STATUS (2) 2      lol, cleared by writing 1 (bits 0 to 2 read as the outputs, so while the
                  reference is stopped lock and lock_stable read 0 and lol 1)
STATUS (2) 3      cal_fail
STATUS (2) 7..4   state: 0 off, 1 reset wait, 2 search, 3 choice, 4 tracking
COUNT (3)  7..0   last count, bits 7 to 0 on the first read and 9 to 8 on the second
========== ====== ==========================================================================

Implementation
--------------

``flow/run.py`` takes pll_ctrl through the stock OpenROAD flow scripts in ``$FLOW_HOME`` on the sky130hd platform,
from the SystemVerilog in rtl/ (read by the flow's own Yosys front end) to a routed layout, and then runs the
flow's KLayout DRC on the final GDS. It is the bench flow of ``signoff/pll.toml`` (``make bench-flow``). Each run
starts from an empty folder, which is ``orfs/`` in the bench's run folder under signoff or ``build/flow`` when the
script is run by hand, and nothing is written under ``$FLOW_HOME``. Every tool runs on 2 threads, so the results do
not depend on the machine.

The flow sizes, buffers and repairs hold at two corners, and its final report is read at each of them.

====== ================================== ======= ========
Corner Liberty                            Vdd (V) Temp (C)
====== ================================== ======= ========
slow   sky130_fd_sc_hd__ss_100C_1v60.lib  1.60    100
fast   sky130_fd_sc_hd__ff_n40C_1v95.lib  1.95    -40
====== ================================== ======= ========

The constraints are in ``flow/pll_ctrl.sdc``. clk_ctrl and fb_half are declared asynchronous, because every
crossing between them goes through a synchroniser.

========================== ==========================================================================
Constraint                 Value
========================== ==========================================================================
clk_ctrl                   15.6 ns
fb_half                    14 ns, both edges used, asynchronous to clk_ctrl
clock uncertainty          0.1 ns for setup, 0.05 ns for hold
derate                     0.95 early and 1.05 late, on cells and nets
inputs (all but clocks)    3.0 ns max and 0.5 ns min after clk_ctrl, driven by sky130_fd_sc_hd__buf_2
outputs                    3.0 ns max and 0 ns min before clk_ctrl, 10 fF load
hold repair margin         0.1 ns (HOLD_SLACK_MARGIN)
core utilisation           40%
========================== ==========================================================================

The bench prints these figures. The slack at a corner is the worst over every check, setup and recovery as well as
hold and removal, with the derate applied.

====================== ====== ===================================================================
Figure                 Unit   Source
====================== ====== ===================================================================
routing_violations     count  detailed router's report (5_route_drc.rpt)
drc_violations         count  markers of the KLayout DRC (6_drc.lyrdb)
violations             count  sum of the two above (row flow_violations, at most 0)
slack_slow_ns          ns     worst slack at slow (row slack_slow, at least 0)
slack_fast_ns          ns     worst slack at fast (row slack_fast, at least 0)
setup_slack_CORNER_ns  ns     worst setup or recovery slack at a corner
hold_slack_CORNER_ns   ns     worst hold or removal slack at a corner
power_CORNER_mw        mW     total power of the final report at a corner
power_mw               mW     the larger of the two
area_um2               um^2   standard-cell area in the core, taps included, fillers excluded
cpu_s                  s      user and system CPU time of the flow's processes
====================== ====== ===================================================================

``signoff sim signoff/pll.toml flow`` at commit 3d3aecf read these figures, with a CPU time of 361 s. Earlier runs
of the same flow took 374 s, and 498 s on a loaded machine, so the bench's time-out is 30 minutes. Pin access, which
the flow runs once before global routing and again in detailed routing, takes about half of the time.

=================== ========= =========
Figure              slow      fast
=================== ========= =========
setup slack         4.957 ns  6.483 ns
hold slack          0.332 ns  0.124 ns
total power         1.06 mW   1.54 mW
=================== ========= =========

The routed layout has no routing or DRC violation, and its cell area is 13305 um^2 in a core of 28858 um^2. The
power is the flow's vectorless estimate with its default switching activity, not the controller's own activity.

Three workarounds were needed:

- The stock final report gives the worst slack over both corners only. A hook (POST_FINAL_REPORT_TCL, written by
  the script) writes ``6_corner_slack.rpt`` with the worst max and min slack of each corner, in the same session
  and with the same parasitics.
- The platform's DRC deck sets 4 threads. The script runs a copy with 2 threads and stops if the deck no longer
  sets ``threads(4)`` exactly once.
- The platform's config.mk sets KLAYOUT_DRC_FILE after the design's config, so the copy is named on make's command
  line.

The DRC deck checks the metal stack and the grid only (its FEOL group is off). The router's antenna check found no
violation in the run above, but the bench does not count it.
