.. ---------------------------------------------------------------------------
.. pll_ctrl.rst  control logic of the PLL as built
.. ---------------------------------------------------------------------------

Control logic
=============

1 Function
----------

pll_ctrl is the SystemVerilog control logic of the PLL, clocked by the
250 MHz reference. It powers up the bias, waits for the bias and the vctrl
preset to settle, searches the band by counting the divider output against
the reference, closes the loop and watches it for lock and loss of lock. A
loss that lasts brings a new search. After reset the sequence starts by
itself, so lock from reset needs no register write. The source is in rtl/ with one module a file: pll_ctrl, the
reset synchroniser reset_sync, the feedback counter fb_counter and the Gray
synchroniser gray_sync.

The ports are listed in this table. Every output comes from a flip-flop
that is reset.

=============  ===  ========================================================
Port           Dir  Meaning
=============  ===  ========================================================
ref_clk        in   Reference, 250 MHz, clocks everything except the counter
fb_clk         in   Divider output
rst_n          in   Reset, asserted asynchronously, released synchronously
addr[2:0]      in   Register address
wdata[7:0]     in   Write data
write          in   Write strobe, sampled on the rising edge of ref_clk
read           in   Read strobe, sampled on the rising edge of ref_clk
rdata[7:0]     out  Read data of the last read
pd             out  Bias power-down, high in reset, while disabled and after a silent search window
hold           out  Holds vctrl at the preset, high until the loop closes
pfd_en         out  Detector enable
band[2:0]      out  Band code, a higher code is heavier and slower
locked         out  Lock declared
band_fail      out  No band could lock
=============  ===  ========================================================

The module has one parameter, SETTLE_CYCLES, the number of reference cycles
of the start-up wait (section 3).

2 Registers
-----------

The registers sit on the 8-bit bus in the reference domain. A write takes
effect on the rising edge of ref_clk at which write is high. rdata takes the
addressed register on the edge at which read is high and holds it until the
next read. Unused bits and addresses 6 and 7 read zero, and writes to
read-only fields are ignored. The fields are given in this table.

====  ========  =====  ===============  ======  ============================================
Addr  Name      Bits   Field            Reset   Meaning
====  ========  =====  ===============  ======  ============================================
0     CTRL      0      enable           1       Sequence enabled, 0 powers down at once
0     CTRL      1      restart          0       Writing 1 restarts the sequence, reads 0
0     CTRL      2      band_override    0       Use band_value without a search
0     CTRL      5:3    band_value       000     Band code used with band_override
1     STATUS    0      search_done      0       Band chosen (set also with band_override)
1     STATUS    1      locked           0       Lock declared, same as the locked port
1     STATUS    2      lost_lock        0       Lock was lost, sticky until a 1 is written
1     STATUS    3      band_fail        0       No band locked, same as the band_fail port
2     BAND      2:0    band             000     Band code in use, same as the band port
3     COUNT     7:0    count            0       Feedback count of the last window, held at 255
4     LOCKCFG   3:0    lock_windows     4       Clean windows in a row to declare lock, 0 acts as 1
5     TIMEOUT   7:0    timeout          8       64-cycle windows allowed for lock, 0 acts as 1
====  ========  =====  ===============  ======  ============================================

band_override and band_value are read together on the cycle at which the
sequence starts, and at no other time, so a new value needs a restart. A
CTRL write during the start-up wait changes neither the search nor the
forced code. LOCKCFG and TIMEOUT act at once. BAND reads 100 from
the first cycle of the sequence, because the start-up wait already runs in
the first trial code.

LOCKCFG has no tolerance field. A lock window must be free of slips, and a
window without a slip counts exactly 64, so a tolerance on the count would
have nothing left to judge. Bits 6 to 4 read zero.

TIMEOUT counts 64-cycle windows rather than reference cycles. An 8-bit count
of reference cycles would end at 255, shorter than four lock windows, so the
timeout would always come first. The same value bounds the first lock after
the loop closes and the return of lock after a loss (sections 4 and 5). Its
reset value of 8 windows covers the default four lock windows, one window
more for a loss that falls inside a window, and three for phase
acquisition. The frequency pull-in after a close is not counted against
it (section 5). A larger LOCKCFG needs TIMEOUT raised with it, and 24
windows cover the largest (15 windows) with room for pull-in.

3 Sequence
----------

The sequence runs through the steps of this table. Lengths are in reference
cycles.

====================  ==  ====  ======  ==================  =================
Step                  pd  hold  pfd_en  band                Length
====================  ==  ====  ======  ==================  =================
Reset                 1   1     0       000                 until 3 edges after release
Start-up wait         0   1     0       100                 SETTLE_CYCLES (480)
Trials, three         0   1     0       trial code          16 + 64 each
Kept code, neighbour  0   1     0       each in turn        16 + 64 each
Silent window rest    1   1     0       unchanged           17, then the start-up wait again
Closed loop           0   0     1       chosen code         until locked or timed out
Lasting loss          0   1     0       100 or forced       start-up wait and search again
Retry wait            0   1     0       other code          SETTLE_CYCLES
Closed loop, retry    0   0     1       other code          until locked or timed out
Band failure          0   1     0       other code          until restart
Disabled              1   1     0       unchanged           while enable is 0
====================  ==  ====  ======  ==================  =================

The start-up wait must cover the larger of twice the bias start-up time and
five time constants of the preset tap on C1, both at the slow corner with
rfac and cfac at 1.2 and every node starting at zero. SETTLE_CYCLES is 480
(1.92 us). The model bench at ss measured a tap of 18.67 kOhm and a bias
start-up of 0.81 us with C1 of 15 pF scaled by cfac 1.2, so five tap time
constants take 1.68 us and twice the start-up 1.62 us, and the wait leaves
14 % in hand. The value must be derived again by this rule from the
measured start-up time, tap and C1 whenever one of them changes.

The band is searched by successive approximation from the most significant
bit. For each trial code the logic waits 16 reference cycles and then counts
feedback edges over a window of 64 reference cycles. A count below 64 means
the ring is slow, so the bit is cleared, and otherwise it is kept. The three
trials end on a code that counted at least 64, or on 000, which was never
counted. The logic then counts the kept code and its neighbour across 64
(the next code, or 110 when 111 is kept) and keeps the one whose count is
nearer 64, the kept code on a tie. Codes 000 and 111 can both be kept. The
search takes 400 reference cycles.

A search window that counts no feedback edge shows a stopped ring or
divider and steers nothing. The logic raises pd for 16 cycles, returns to
the start of the sequence with the start-up wait and searches again. The
third silent window in a row sets band_fail with the bias on and vctrl held
at the preset, 1714 reference cycles (6.86 us) after the start. A search
that ends with every window counted clears the tally, and so do a restart
and enable low. The 16-cycle power-down has been run on the plant only,
whose bias restarts startup_s after pd falls, and not on the transistor
start-up circuit.

The logic then lowers hold and raises pfd_en on the same reference edge.
With the lock windows at their reset value, lock from reset takes at least
1139 reference cycles (4.56 us) after reset release: 3 cycles of reset
release, 480 of the start-up wait, 400 of search and four windows.

4 Lock and loss of lock
-----------------------

Once the loop is closed, the feedback count is taken over back-to-back
64-cycle windows and checked for slips in every reference cycle. A cycle
slips when the count since its window began differs from the reference
cycles since, and a window is clean when none of its cycles slipped, so a
slip that the loop wins back inside the window still spoils it. Lock is
declared after lock_windows clean windows in a row. A window that is not
clean starts the row again.

The count is exact in lock, because the feedback counter advances on the
falling edge of fb_clk, which in lock sits half a reference period away from
the edge that samples it, so one count is one slipped cycle. A count of the
rising edges of fb_clk taken on the rising edge of ref_clk would read 0, 1
or 2 in a cycle under ordinary jitter, since both edges are aligned in lock,
and a slip rule on it would keep a good loop from lock.

Once locked, the same check runs every cycle, and locked is cleared and
lost_lock set at the first slipped cycle. A window then starts from that
cycle. A loop that slips one cycle and wins it back a few cycles later is
caught, and so is a ring that runs slow at the end of its range, at its
first slipped cycle. After a loss the logic keeps the loop closed and
declares lock again by the same rule, within the timeout of section 5.
lost_lock stays set until a one is written to it.

5 Timeout and band failure
--------------------------

Lock must be declared within TIMEOUT windows of the loop closing, counted
from the last window whose count lay nearer 64 than the search's count of
the code and every closed window before it. A loop still pulling in
towards the target therefore keeps its close, and the timeout only starts
once the count stops nearing 64. Since the distance falls by at least one
count each time, a close can add at most as many windows as the distance
that the search read for its code, which the search keeps small for the
code it chooses. With band_override there is no search count, so the first
window always restarts the timeout. If lock is not declared in time, the
logic raises hold, lowers pfd_en, switches to the other code of the
counted pair, waits SETTLE_CYCLES for vctrl to return to the preset and
closes the loop again. If that attempt also times out, band_fail is set, the
detector stays disabled and vctrl is held at the preset with the bias on,
until a restart. With band_override there is no other code, so the first
timeout sets band_fail.

After a loss of lock, lock must be declared again within TIMEOUT windows,
counted from the cycle of the loss. If it is not, the band no longer holds
the ring, as after a drift of temperature, and the logic starts the sequence
again from the start-up wait with the bias on, as a restart does (section
6). It searches the band, closes the loop and, if neither code locks, sets
band_fail as above. The logic also
keeps a balance of the cycles gained less the cycles lost since the loss.
A slipped cycle that brings the balance back to zero shows a loop at
frequency in its band that wins its slips back, and at the end of its
window the timeout starts again, since a new search could not help. A ring
that cannot reach the target loses cycles in one direction only, so its
balance never returns to zero.

With TIMEOUT at its reset value the longest path from reset to band_fail is
2387 reference cycles (9.55 us) plus 64 cycles for each window that came
nearer 64 in either close. A lock that needs the retry closes the loop on
the other code 1875 cycles (7.50 us) after reset release, plus those windows
of the first close, and, with four lock windows, is declared 256 cycles
later plus its pull-in. The normal path locks on the first code. A lasting
loss of lock brings the new search 512 cycles (2.05 us) after the loss, and
band_fail at most 2384 cycles (9.54 us) after that, plus the windows that
came nearer 64. The timeout after a loss is not restarted by a nearer
count, because the balance described above already tells a loop that wins its
slips back.

6 Restart, enable and override
------------------------------

Writing one to CTRL.restart starts the sequence again from any state with
the start-up wait, clears search_done, locked and band_fail and leaves
lost_lock. The bias stays on, and the wait returns vctrl to the preset.
Writing zero to CTRL.enable powers down at once (pd and hold high, pfd_en
low) and clears the same status bits. Setting enable again starts the
sequence. With band_override set the search is skipped, band_value is driven
from the start of the wait, and the loop closes SETTLE_CYCLES after the
start.

7 Clock domains and reset
-------------------------

The feedback counter is a 10-bit binary counter in the fb_clk domain,
advancing on the falling edge. Its value is registered in Gray code, passes
two flip-flops on the rising edge of ref_clk and is decoded to binary in the
reference domain, so a sample taken while the counter moves is off by at
most one count. Window counts are differences of these samples, and the
sampling delay is the same at both ends of a window.

The slip detector reads the same synchronised count in every reference
cycle, so it needs no crossing of its own. The Gray register changes on the
falling edge of fb_clk, which in lock comes half a reference period, 2 ns,
away from the rising edge of ref_clk that captures it in the first
synchroniser stage. The sample therefore never falls while the count moves,
and jitter of tens of picoseconds at the aligned edges cannot change it. A
sample can fall on a moving count only when the falling edge of fb_clk is
near the rising edge of ref_clk, a phase error near half a period, and it
then reads as a slip and its recovery on the next cycle, which a loop in
that state has earned anyway. A slip reaches the check two to three
reference cycles after the edge that was lost.

rst_n resets both domains asynchronously. Each domain releases through two
flip-flops of its own: ref_clk's rising edge for the reference domain and
fb_clk's falling edge for the counter. The counter stays in reset until the
ring runs, which is harmless because only differences of its value are
used. The path from the Gray register to the first synchroniser stage
crosses clock domains and must be constrained as asynchronous.

8 Verification
--------------

bench/logic.tcl runs four checks and prints two figures, failures and
unknown, as the logic bench. Its failures are the lint warnings and errors,
the latches and logic loops found in synthesis and the failed checks of the
cocotb cases. It logs the CPU seconds of each check and their total. make
logic runs it outside signoff in build/logic.

=================  ==========================================================
Check              Method
=================  ==========================================================
Lint               Verilator with -Wall, no waivers
Latches            Yosys, read_slang and synth, latch cells and logic loops
Cases              cocotb on Verilator, pll_ctrl closed around the plant
Reset              Icarus, every state bit starting unknown
=================  ==========================================================

The cases close pll_ctrl around the per-cycle plant of model/plant.py, one
reference period a step, with each corner's parameters from
tests/cases/plant_tt.json, plant_ss.json and plant_ff.json, copied from
model bench runs on the cells of d4120ca. The plants of the present cells,
tests/cases/plant_cells_tt.json, _ss and _ff, are to replace them once the
case slip_every_16 passes on the tt plant (failure note 6.13). Each of them
is written by make plant (CORNER=tt, ss or ff), which runs the model and held
benches of that corner in build/run/plant_CORNER and passes them to
model/plant_file.py. The file takes the model bench's PARAMS.json and
extends every band's tuning curve to the vctrl at which the held bench
ended with UP held and with DN held, with the frequency that the held ring
ran at there. Bands 0 and 7 are held at both ends, and every other band is
placed between them in proportion to its frequency at the same end of the
window, since the bias is the same in every band at a range end. The curve
is flat beyond those points, so the plant never runs a ring faster or
slower than one that the held bench ran. Each file names its runs, commit
and generator, and records the SHA-256 digest of the cells under spice/.
make check fails when the cells no longer match that digest, and the plants
must then be written again. The harness
drives the divider's rising edges where the plant puts them and its falling
edges half a divider period later. For jittered_lock it moves each rising
edge 10 ps earlier or later at random, with a fixed seed, and since an edge
cannot be placed in a period already simulated it also delays every edge by
one reference period. The edges then fall on both sides of the reference
edge, from 12 ps before it to 8 ps after it in lock. For the cases with a
silent divider it drops every edge while the divider is to be silent, so
fb_clk stays low. Each case counts its failed checks, a case that stops counts one more, and the bench adds them
up. The cases are listed in this table.

========================  =========================================================
Case                      What it shows
========================  =========================================================
lock_tt, _ss, _ff         Lock from reset, the sequence's timing, the code nearer 64
boundary_fast_side        Target a fifth of a code step from the faster code
boundary_slow_side        Target a fifth of a code step from the slower code
keep_code_000             Every code slow, 000 kept without a trial of its own
keep_code_111             Every code fast, 111 kept
no_band_locks             One retry on the neighbour after the timeout and the
                          windows that neared 64, then band_fail, no hang
slow_ring_at_limit        A ring drifting slow at the end of its range loses lock,
                          and a new search locks a faster code, at the reset
                          register values
relock_near_floor         A drift after which only 000 reaches the target near
                          the floor of vctrl: the new search locks 000 without
                          the retry, at the reset register values
single_slip               One slipped cycle clears locked, and lock returns
lasting_loss              A 30 % step won back in the band starts no search, and a
                          drift out of every band brings a new search within the
                          timeout and then band_fail
slip_every_16             A slip every 16 cycles, each won back, for 12 windows
                          declares no lock and starts no search
jittered_lock             Feedback 10 ps either side of the reference edge locks
                          within 5 us, with no lost_lock and no new search
largest_lockcfg           15 lock windows, first window spoilt, TIMEOUT 24
registers                 Reset values, read back, read-only fields, lost_lock
band_override             Forced band, no search, closing after the wait alone
override_written_in_wait  CTRL written in the start-up wait, setting band_override
                          after reset and clearing it after a forced start,
                          changes neither the search nor the forced code
dead_ring_search          Divider silent from a restart for 3 us, through the
                          first search: the bias starts again and the nearer
                          code locks
dead_ring_fail            Divider silent for good after a restart: two bias
                          restarts, band_fail on the third silent window, the
                          loop never closed
restart_every_state       Restart from every state, from disabled and from the
                          rest after a silent window
========================  =========================================================

The plant holds a ring that is slow at its limit in lock on its proportional
pump, with a static phase error, until the deficit passes a threshold, and
then slips by a few percent at once. slow_ring_at_limit therefore drifts the
frequency scale to the slowest steady slip that the plant shows, found by
bisection on the plant alone. With the plant of make plant at tt that is a
slip of 0.78 % at a scale of 0.440, and the new search locks code 000 5.06 us
after it starts. relock_near_floor drifts the scale further, to 0.311, where
only code 000 reaches the target, a tenth of the way from the floor of
vctrl to the preset. Its pull-in from the preset takes 6 windows on the
plant alone, more than the 4 that the reset TIMEOUT leaves beside the lock
windows, and it locks 6.34 us after the new search starts. Both cases, and
every other recovery case, run at the reset register values.

slip_every_16 finds the plant's slips by counting the divider's rises
between falling reference edges (bench/logic/history.py), away from the
aligned edges as the logic does, and fails every rise of locked whose lock
windows hold a slip. On the plant of make plant at tt it fails two checks
with the logic before and after the repairs of the design review's findings
R-28 to R-30, and it stays in the bench as a listed miss. Each injected slip
is partly won back by the proportional kick within the reference period in
which it falls, so the phase moves by less than a period, and the slips
after the first few fall in the part of the period that the logic's count
does not cross. Lock is declared 1784 cycles into the case, over windows
that hold a slip that the case counts (failure note 6.13).

The reset test (bench/logic/reset_test.sv) starts pll_ctrl with no initial
values, asserts reset with the clocks stopped, runs both clocks, releases
reset and reads every address. It counts the output bits (pd, hold, pfd_en,
band, locked, band_fail, rdata) that are not 0 or 1 at any of these points.

bench/logic/lock_from_reset.py builds pll_ctrl in a run folder, runs it
from reset on one plant parameter file and prints lock_us, the time from
reset release to lock, and band. It fails when lock is not declared.

bench/cosim.tcl runs pll_ctrl in ngspice through d_cosim, built by
Verilator from the wrapper rtl/pll_ctrl_cosim.sv. The wrapper packs every
input into one vector and every output into another, because the build
script reorders scalar ports, and the first node of each vector is its most
significant bit. The logic closes its loop around a behavioural loop at the
reference rate, fitted to tests/cases/plant_tt.json, whose parts are given
in this table.

=============  ==============================================================
Part           Model
=============  ==============================================================
Reference      250 MHz pulse with 20 ps edges through 50 Ohm
Oscillator     Phase integrator whose output is the divided clock, running at
               the band's 4.0 GHz point plus K_v times the move of vctrl from
               it and K_p times the proportional offset
Detector       Reset PFD of XSPICE flip-flops with the fitted detector delay
               and reset pulse
Pumps          I_cp1 into C1, and I_cp2 into C2 relaxing through g_mB, which
               gives the proportional zero
Preset         preset_v through tap_ohm while hold is high
Bias start-up  Ring and pumps start startup_s after pd falls
=============  ==============================================================

The bench prints lock_us, the time from reset release to lock, and band, and
logs the lock time of the plant above on the same parameter file. It fails
when the run stops before its stop time, when lock is not declared or lost
again, and when a figure cannot be read. In a run of the bench through
signoff sim at commit 8c8c539 the loop locked 4.554 us after reset release
in band 2, where the plant gives 4.548 us and band 2, and settled at 4.0 GHz
with vctrl at 0.41508 V. The run took 37 CPU s, of which the transient took
14 s. A run at a 5 ps maximum step gave the same lock time. With the lock
rule of section 4, make cosim at commit c9c9a71 gave the same lock time,
band and vctrl, with locked held to the end of the run, in 34 CPU s. On
the plant written by make plant at tt on the cells of d1e1973, make cosim
at 0ff7c49 (2026-12-23) locked 4.810 us after reset release in band 3,
where the plant gives 4.548 us in band 3, in 36.9 CPU s. The co-simulated loop declares lock one window later than the
plant, a difference that the former plant did not show.

tests/faults/band_search.patch is a deliberate test bug that reverses the
comparison of the band search. On a copy with the patch applied the cases
keep the wrong code and the bench reports failures (18 against 2 without
the patch, bench/logic.tcl on copies of commit 1e36e03 with the plants of
make plant).
