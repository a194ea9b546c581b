Controller (pll_ctrl)
=====================

pll_ctrl is synthesisable SystemVerilog in rtl/ (pll_ctrl.sv with pll_ctrl_counter.sv, pll_ctrl_lock.sv and
pll_ctrl_sync.sv). It runs on clk_ctrl, the reference divided by 2, and every flip-flop is reset asynchronously by
rst_n.

Operation
---------

Reset enables the bias and forces vcp to vdd/2, with the pump off. After 192 clk_ctrl cycles (3.1 us, which covers
the bias and C1 charging through R1 and the force divider) the band search starts from code 8. Each of its four
decisions sets a trial bit, waits 8 cycles and counts both edges of fb_half over 256 cycles, so 512 counts are on
target. A count above 512 keeps the bit. The search keeps whichever of the final code c and c + 1 counted nearer
to 512, and a search that ends on code 0 or 15 counts that code once more. cal_fail is set when the kept count is
more than 4 counts (31 MHz) from 512. Force is then released and the pump enabled.

The counter runs in the fb_half domain. Rising and falling edges are counted separately, each gated by the window
enable synchronised on its own edge, and added. The result is read after a toggle from the fb_half domain crosses
back, and a window with no toggle within 32 cycles reads 0, as from a dead oscillator. The fb_half domain leaves
reset on fb_half's own edges.

While the loop runs, pd_wide is synchronised and sampled on every clk_ctrl rising edge. lock is asserted after 64
cycles in a row with no wide pulse, and lock_stable after 1024 more. Once locked, 4 wide pulses within 16 cycles or a
count window (started in lock) more than 1 count from 512 sets lol and clears lock. A loop that has not locked
within 1024 cycles of its release sets lol as well. lol is sticky. With auto_relock set, lol restarts the sequence
from the reset wait, and lol stays set.

Ports
-----

=========== ========= ===== ================================================================
Port        Direction Width Function
=========== ========= ===== ================================================================
clk_ctrl    input     1     reference divided by 2 from the pfd (60.9 to 64.1 MHz)
rst_n       input     1     asynchronous reset, active low
fb_half     input     1     feedback divided by 2 from tspc_div16, both edges counted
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
lock        output    1     phase lock
lock_stable output    1     lock held for 1024 further cycles
lol         output    1     loss of lock, sticky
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
STATUS (2) 2      lol, cleared by writing 1
STATUS (2) 3      cal_fail
STATUS (2) 7..4   state: 0 off, 1 reset wait, 2 search, 3 choice, 4 tracking
COUNT (3)  7..0   last count, bits 7 to 0 on the first read and 9 to 8 on the second
========== ====== ==========================================================================
