.. ---------------------------------------------------------------------------
.. datasheet.rst  datasheet of the multiphase clock PLL
.. ---------------------------------------------------------------------------

simlane-clock datasheet
=======================

1 Description
-------------

simlane-clock is the multiphase clock of a four-lane serial receiver. It is
a self-biased ring PLL on ASAP7 FinFETs that multiplies a 250 MHz reference
by 16 to 4.0 GHz and delivers eight phases 45 degrees apart. It is a
pre-layout design on the kit's predictive models, so every figure of its
analog blocks in this datasheet comes from transistor-level schematic
simulation in ngspice or from the phase-domain loop model fed by transistor
block measurements, and each says which.

The loop follows Maneatis self-biasing. The charge-pump currents are
mirrored from the ring's own tail bias and the loop resistor is the output
resistance of the replica bias generator, so damping and the ratio of
bandwidth to reference are set by a capacitor ratio. The integral pump
(pump_i) charges C1 on vctrl. The proportional pump (pump_p) injects into
vbp, where the bias generator's output resistance and C2 form the
feed-forward zero, and it takes each detector request through a one-shot,
so a request held for any time gives one bounded kick on vbp and the ring
keeps running. C1 and C2 return to vdd, because the ring's frequency follows
vdd less vctrl.

The oscillator is four symmetric-load differential delay cells with a
replica-feedback bias generator and a bias start-up circuit. A 3-bit
switched-load band bank on every stage covers the specification's range of
3.2 to 4.8 GHz at every corner. The detector is a reset PFD. The divider is
a CML-to-CMOS converter followed by four TSPC divide-by-two stages, all on
transistors, and each phase leaves through a differential-to-CMOS buffer.
The control logic pll_ctrl is SystemVerilog clocked by the reference. It
starts the bias, searches the band by counting the divider output against
the reference, closes the loop and watches it for lock and loss of lock.

The block diagram is shown below.

::

            up,upb  +----------------------+ vctrl (C1 to vdd) +--------------+ vbn  +-----------------------+ 4 pairs +-----------------+
     ref -->| pfd |-->| pump_i               |------------------>| replica_bias |----->| ring                  |-------->| phase_buffer x8 |--> ph[7:0]
            |     |-->| one_shot x2 > pump_p |--+                | bias_startup | vbp  |  delay_cell x4        |         +-----------------+
     fb --->|     |   +----------------------+  +-- vbp -------->|              |----->|  band_load x4 (3 bit) |
      ^     +-----+ dn,dnb          (C2 to vdd)                  +--------------+      +-----------------------+
      |        ^ en               vctrl_preset <-- hold                                        | stage 0 (dummies on 1 to 3)
      |        |                                                                               v
      +---- divider (tspc_div2 x4) <------------------------------------------------------ cml_to_cmos x4
               |
      pll_ctrl (SystemVerilog, reference domain): pd, hold, pfd_en, band[2:0], locked, band_fail, registers

The cells of the core are listed in this table. Each is one hand-written
SPICE subcircuit in spice/ with the reason for each size beside the device.

============  ==================================================================
Cell          Function
============  ==================================================================
delay_cell    NMOS pair, NMOS tail on vbn, symmetric load on vbp
band_load     Binary-weighted capacitors on both outputs through NMOS switches
replica_bias  Amplifier and half-buffer replica setting vbn, buffer of vctrl onto vbp
bias_startup  Injects current while the bias is at zero, then turns off
charge_pump   Zero-offset pump of two source-coupled pairs and a symmetric-load mirror
one_shot      Bounds the proportional pump's on-time for a long request
loop_filter   C1 on vctrl and C2 on vbp, both to vdd
vctrl_preset  Transmission gate from a resistive tap, holds vctrl while hold is high
pfd           Reset detector of kit flip-flops with balanced true and complement outputs
cml_to_cmos   Converter from the ring swing to full CMOS
tspc_div2     True single-phase clock divider by two
phase_buffer  Differential-to-CMOS output buffer of one phase
============  ==================================================================

After reset pll_ctrl powers up the bias with vctrl held at the preset,
waits 480 reference cycles for the bias and the preset to settle, and
searches the band by successive approximation from the most significant
bit. It then counts the kept code and its neighbour over a 64-cycle window
each, keeps the one whose count lies nearer 64, releases hold and enables
the detector. Lock is declared after four windows within one count of 64, at
least 4.56 us after reset release. The timeout of a close restarts while
the window count still nears 64, so a code that pulls in from the preset
to the end of its range keeps its close. A search window that counts no
feedback edge restarts the bias, and the third in a row sets band_fail.
The Control logic document gives the sequence, the lock rule and the
timeout in its sections 3 to 5.

2 Pins and registers
--------------------

2.1 Core pins
~~~~~~~~~~~~~

The pins of the transistor core, spice/pll_core.sp, are listed in this
table. Logic levels swing from vss to vdd, and the control inputs come from
pll_ctrl.

===================  =========  =========  ======================  ===============================================================
Pin                  Direction  Domain     Level                   Function
===================  =========  =========  ======================  ===============================================================
ref                  in         reference  CMOS                    250 MHz reference clock
en                   in         reference  CMOS                    Detector enable (pll_ctrl pfd_en)
hold                 in         reference  CMOS                    Holds vctrl at the preset while high
pd                   in         reference  CMOS                    Bias power-down while high
band0, band1, band2  in         reference  CMOS                    Band code, band2 the most significant bit, a higher code slower
fb                   out        feedback   CMOS                    Divider output, the ring divided by 16
vctrl                analog     none       0.34 to 0.49 V in lock  Loop control voltage on C1
vbp                  analog     none       as vctrl                Load bias, the proportional node on C2
ph0 to ph7           out        ring       CMOS                    Eight phases 45 degrees apart at 4.0 GHz
vdd                  supply     none       0.7 V                   Loop, ring and phase buffers
vddl                 supply     none       0.7 V                   Lane stand-in loads
vss                  supply     none       0 V                     Ground
===================  =========  =========  ======================  ===============================================================

2.2 Control logic ports
~~~~~~~~~~~~~~~~~~~~~~~

The ports of pll_ctrl are listed in this table. Every output comes from a
flip-flop that is reset.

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
pd             out  Bias power-down, high in reset and while disabled
hold           out  Holds vctrl at the preset, high until the loop closes
pfd_en         out  Detector enable
band[2:0]      out  Band code, a higher code is heavier and slower
locked         out  Lock declared
band_fail      out  No band could lock
=============  ===  ========================================================

2.3 Registers
~~~~~~~~~~~~~

The registers sit on the 8-bit bus in the reference domain and are listed
in this table. A write takes effect on the rising edge of ref_clk at which
write is high, and rdata holds the register addressed at the last read.
Unused bits and addresses 6 and 7 read zero.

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

band_override and band_value are read together when the sequence starts,
so a new value needs a restart, and a CTRL write during the start-up wait
changes neither. LOCKCFG and TIMEOUT act at once, and a larger LOCKCFG
needs TIMEOUT raised with it.

3 Operating conditions
----------------------

The IP is specified over the conditions of this table.

=======================================  =========  =========  =========  =========
Parameter                                Min        Typ        Max        Unit
=======================================  =========  =========  =========  =========
Supply vdd                               0.665      0.70       0.735      V
Temperature                              -40        25         125        °C
Reference frequency                      ..         250        ..         MHz
Output frequency, eight phases           ..         4.0        ..         GHz
Resistor and capacitor value             0.8        1.0        1.2        x nominal
Wire load on every local net             ..         0.15       ..         fF
Threshold mismatch, one-fin device       ..         15         ..         mV sigma
=======================================  =========  =========  =========  =========

Mismatch scales as one over the square root of the fin count. In the
benches the reference arrives as a 20 ps pulse through 50 Ohm and a
two-stage buffer on the bench supply, and every phase buffer drives a lane
stand-in on its own supply, vddl.

Every row is judged at the three corners of this table. rfac and cfac scale
every resistor and capacitor, and wire scales the wire load of the ring and
its replica bias.

======  =======  =====  ===========  ==========  ====
Corner  Process  vdd    Temperature  rfac, cfac  wire
======  =======  =====  ===========  ==========  ====
tt      tt       0.70   25 °C        1.0         1
ss      ss       0.665  125 °C       1.2         1
ff      ff       0.735  -40 °C       0.8         1
======  =======  =====  ===========  ==========  ====

The crossings of supply, temperature and passives that these corners leave
out are covered in section 12, and doubled wire loads in section 11.

4 Characteristics
-----------------

4.1 Results
~~~~~~~~~~~

Every row of the specification is held by the sign-off run, whose results
are given in the table below. Rows of the ring, held, spacing and loop
benches come from the schematic, those of the loop's settling run with a
behavioural ring and divider. Rows of the model bench come from the
per-cycle loop model fed by transistor block measurements at the same
corner, and the jitter row is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in a transient. The logic rows
come from simulation of the SystemVerilog and the flow rows from the routed
block. A stretch row is printed and gates nothing.

.. results:begin

Signoff run of pll at commit 969511a on 2026-12-23 16:04 UTC, verdict PASS. This table is generated by scripts/results_table.py from build/signoff/pll/report.json. The run column names the bench that printed each figure and its run within the bench, and the source column says whether the figure comes from the model, the schematic, a logic simulation or the routed logic.

.. list-table::
   :header-rows: 1
   :widths: 10 24 6 6 6 9 8 14 11

   * - Row
     - Description
     - tt
     - ss
     - ff
     - Limit
     - Status
     - Run
     - Source
   * - spur_stretch
     - Reference spur, stretch
     - -59.33
     - -59.53
     - -60.88
     - ≤ -38 dBc
     - met (stretch)
     - loop bench, settling run
     - schematic, behavioural ring and divider
   * - supply_tie
     - Added TIE for 20 mV pp supply ripple at 25 MHz
     - 19.46
     - —
     - —
     - ≤ 8 ps
     - unmet (stretch)
     - ripple bench, transistor loop
     - schematic
   * - lane_spacing
     - Worst phase-spacing error at the farthest lane
     - 0.0369
     - 28.6
     - 0.0584
     - ≤ 3 ps
     - unmet (stretch)
     - lanes bench
     - schematic
   * - ring_low
     - Lowest ring frequency over all bands
     - 1.016
     - 1.025
     - 1.112
     - ≤ 3.2 GHz
     - met
     - ring bench, tuning points
     - schematic
   * - ring_high
     - Highest ring frequency over all bands
     - 10.23
     - 6.318
     - 17.15
     - ≥ 4.8 GHz
     - met
     - ring bench, tuning points
     - schematic
   * - band_overlap
     - Least overlap of adjacent bands, share of the narrower band
     - 94.68
     - 89.02
     - 97.11
     - ≥ 10 %
     - met
     - ring bench, tuning points
     - schematic
   * - divider_fastest
     - Divide ratio at the fastest reachable ring condition
     - 16
     - 16
     - 16
     - = 16
     - met
     - held bench, held runs
     - schematic
   * - phase_spacing
     - Worst phase-spacing error of the eight ring phases, fixed-seed mismatch
     - —
     - 1.227
     - —
     - ≤ 3 ps
     - met
     - spacing bench, 30 mismatch seeds
     - schematic
   * - lock_tt
     - Transistor loop settles from a preset phase error, typical corner
     - 73.78
     - —
     - —
     - ≤ 400 ns
     - met
     - loop bench, settling run
     - schematic, behavioural ring and divider
   * - lock
     - Transistor loop settles from a preset phase error
     - 73.78
     - 113.8
     - 161.8
     - ≤ 400 ns
     - met
     - loop bench, settling run
     - schematic, behavioural ring and divider
   * - ratio
     - Ring cycles per reference cycle once locked
     - 16
     - 16
     - 16
     - = 16
     - met
     - loop bench, short run without a step
     - schematic
   * - static_phase
     - Static phase error, reference to feedback, no mismatch
     - -2.501
     - 2.659
     - -2.694
     - -20 to 20 ps
     - met
     - loop bench, settling run
     - schematic, behavioural ring and divider
   * - spur
     - Reference spur
     - -59.33
     - -59.53
     - -60.88
     - ≤ -32 dBc
     - met
     - loop bench, settling run
     - schematic, behavioural ring and divider
   * - power
     - Loop and phase buffers at 4 GHz, lane distribution excluded
     - 4.675
     - —
     - —
     - ≤ 20 mW
     - met
     - loop bench, short run without a step
     - schematic
   * - model_agreement
     - Model against transistor loop, phase-step response
     - 2.071
     - 2.767
     - 2.618
     - ≤ 20 %
     - met
     - loop bench, short runs against the model
     - model against schematic
   * - bandwidth_low
     - Least closed-loop bandwidth over all bands
     - 9.646
     - 11.59
     - 8.893
     - ≥ 8 MHz
     - met
     - model bench, per-cycle model
     - model
   * - bandwidth_high
     - Greatest closed-loop bandwidth over all bands
     - 14.18
     - 13.53
     - 12.14
     - ≤ 16 MHz
     - met
     - model bench, per-cycle model
     - model
   * - damping
     - Least damping factor over all bands
     - 1.213
     - 1.92
     - 0.7519
     - ≥ 0.7
     - met
     - model bench, per-cycle model
     - model
   * - lock_time
     - Lock from reset with band search, model with co-simulated logic
     - 4.804
     - 4.548
     - 5.06
     - ≤ 10 us
     - met
     - model bench, pll_ctrl on the plant
     - model with logic
   * - lock_time_cosim
     - Lock from reset with band search, pll_ctrl through d_cosim in ngspice
     - 4.554
     - —
     - —
     - ≤ 10 us
     - met
     - co-simulation bench, pll_ctrl in ngspice
     - model with logic
   * - jitter
     - Integrated random jitter 10 kHz to 100 MHz, estimate from ISF and device noise
     - 3.063
     - —
     - —
     - ≤ 4 ps
     - met
     - model bench, ISF and .noise
     - model, estimate
   * - logic_bench
     - Failed checks of the self-checking logic bench
     - 0
     - —
     - —
     - ≤ 0
     - met
     - logic bench
     - logic simulation
   * - logic_reset
     - Unknown outputs after reset in Icarus
     - 0
     - —
     - —
     - ≤ 0
     - met
     - logic bench
     - logic simulation
   * - setup_slack
     - Worst setup slack at 250 MHz, slow and fast corners, 5 % derate
     - 1.375
     - —
     - —
     - ≥ 0 ns
     - met
     - flow bench, OpenROAD
     - routed logic
   * - hold_slack
     - Worst hold slack, slow and fast corners, 5 % derate
     - 0.0164
     - —
     - —
     - ≥ 0 ns
     - met
     - flow bench, OpenROAD
     - routed logic
   * - route_violations
     - Routing violations after detailed route
     - 0
     - —
     - —
     - ≤ 0
     - met
     - flow bench, OpenROAD
     - routed logic

A dash marks a corner that the row does not cover. "no figure" marks a corner for which the signoff run recorded no value, because the row's bench is not built or the row gave no value at another corner, which leaves it without figures at every corner.

.. results:end

4.2 Block and loop figures by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the same sign-off run, the clean-clone run of
commit 969511a on 2026-12-23, and are read from its bench logs. Each row
names the bench or run that gave it. The figures are schematic, except
those of the model, which come from the phase-domain model fed by block
measurements.

==========================================================  ================  ================  ================
Figure                                                      tt                ss                ff
==========================================================  ================  ================  ================
Tuning window of vctrl (V), model bench                     0.3250 to 0.4750  0.3350 to 0.4750  0.3350 to 0.4900
Preset (V) and its place in the window (%), model bench     0.3999, 49.9      0.4131, 55.8      0.3985, 40.9
Lock band and vctrl (V), model bench                        3, 0.397          0, 0.411          7, 0.415
Loop bandwidth over the lockable bands (MHz), model         9.646 to 14.18    11.59 to 13.53    8.893 to 12.14
Least damping, model                                        1.213             1.920             0.7519
Lock from reset (us), model with logic                      4.804             4.548             5.060
Random jitter estimate (ps rms), model                      3.063             not run           not run
Bias start-up with C1 (us), model bench                     0.4049            0.5997            0.2425
One-shot pulse (ps), model bench                            310.5             516.0             161.5
Ring range (GHz), ring bench                                1.016 to 10.23    1.025 to 6.318    1.112 to 17.15
Least band overlap (%), ring bench                          94.7              89.0              97.1
Fastest held ring (GHz) and its count, held bench           12.90, 16         8.24, 16          20.81, 16
Loop settling (ns), settling run                            73.8              113.8             161.8
Static phase error (ps), settling run                       -2.5              +2.7              -2.7
Reference spur (dBc), settling run                          -59.3             -59.5             -60.9
Ring cycles per reference cycle, short run without a step   16                16                16
Loop and phase buffer power (mW), short run without a step  4.68              2.94              6.55
Model against the short runs, worse sign (%), loop bench    2.07              2.77              2.62
C1, C2 by AC (pF), model bench                              15.0, 3.06        18.0, 3.61        12.0, 2.53
I_cp1, I_cp2 at the lock point (uA), model bench            2.84, 159         1.80, 101         3.64, 204
Phase spacing error over 30 seeds (ps), spacing bench       —                 1.23              —
==========================================================  ================  ================  ================

4.3 Phase spacing
~~~~~~~~~~~~~~~~~

The ring is scaled for mismatch. Each delay cell has 192-fin input pairs,
tails and loads and 76 fF of fixed load on each output, and the band bank
units are 18, 36 and 72 fF. The spacing bench retunes each of 30 seeds at
ss to 4.0 GHz and takes the deviation of every adjacent pair of the eight
phases from 31.25 ps, without scaling, over the settled cycles.

In the spacing bench at commit f134ef8 on 2026-12-22 (run_bench spacing at
ss with two jobs, and at tt and ff with one), the worst error over the 30
seeds was 1.25 ps (seed 7, pair 2), and 1.20 ps with each cycle scaled to
250 ps. The retuned vctrl spanned 0.3983 to 0.4378 V around a lock point of
0.4100 V. Two seeds settled at their first vctrl, 26 after one move and two
after two. Without mismatch the error was 0.052 ps at ss, 0.042 ps at tt and
0.002 ps at ff. A settled cycle may lie up to 1 ps from 250 ps and each
unscaled pair carries an eighth of that, so the figure of a seed moved by
-0.13 to +0.08 ps against the runs before the clamped start. The sign-off run of 3c7709f read 1.248 ps.

4.4 Lock
~~~~~~~~

Lock from reset takes the start-up wait of 480 cycles, sized from the ss
start-up and preset tap, the search and four clean lock windows. A window
holding a slip is not clean, and on the model bench's parameters the first
closed window holds one won back at every corner, so lock comes one window
later, 4.804 us (lock_from_reset.py at 0dd5bde on the model parameters of the
CI run of 0e1c739). On the logic plants written by make plant on the cells
of d1e1973, whose tuning curves end at the held bench's range ends, the
repaired logic locks 4.548, 4.804 and 5.316 us after reset release at tt,
ss and ff, in bands 3, 0 and 7 (lock_from_reset.py at 6a11d5f), and the
co-simulation on that tt plant 4.810 us in band 3 (make cosim at 0ff7c49).
In the sign-off run of 969511a the model bench reads 4.804, 4.548 and
5.060 us at tt, ss and ff, and the co-simulation, on the former tt plant
that the logic bench still uses, 4.554 us in band 2. A loss of lock that
lasts TIMEOUT windows starts the search again, and band_fail follows when
that search ends without lock. The transistor loop at
each corner is judged by two runs. The settling run, with a behavioural ring
and divider fitted to that corner's block measurements and every other block
on transistors, settles from a phase error of about 240 ps and gives the
settling time, the static phase error and the spur. Three ten-cycle runs
with every block on transistors, started in lock with a 40 ps step of each
sign and with none, give the ratio, the power and the model's agreement.

In the loop bench runs of 2026-12-22 (run_bench at commit 7dec780 for tt and
f299628 for ss and ff) the short runs counted 16 and read model_err_pct of
3.84, 4.46 and 3.39 % at tt, ss and ff from the run whose feedback edge came
40 ps late, and 0.68, 1.09 and 1.27 % from the other sign. Every node of the
loop decks carries 1 nS to ground, which holds the static error 0.55, 0.91
and 0.45 ps further negative at tt, ss and ff. With UP or DN held, every
held run of the held bench counted 16 ring cycles a divider cycle at every
corner.

The transistor pull-in runs (make pullin) start the loop with the ring 10.1
to 14.8 % off 4.0 GHz at tt and ss. On the cells of commit d4120ca the ring
ran through the whole of every record while vctrl moved toward its lock
point, but the runs had not locked when they were stopped, so no pull-in
lock time is given.

4.5 Bias generator
~~~~~~~~~~~~~~~~~~

The replica bias sets vbn so that a replica half-cell carries the ring's
tail current at a swing down to vctrl, and buffers vctrl onto vbp through a
second replica whose output resistance 1/g_mB is the loop's resistor. Both
replicas are copies of the delay cell's side at its lengths, flavours and
current density, the replica at 96 fins and the vbp buffer at 32, and the
amplifier has a 96-fin lvt input pair at 120 nm with a 96-fin tail. Its
three checks are made by the bias bench (make bias_checks) in every band at
the band's lock vctrl, from a merge of the cells of 883a3d5, which main
carries unchanged, with the bench of eb6afb8 on 2026-12-23 (branch
s14_verify). That bench then held the window's ends to 5 mV, and at ss
the replica output lay 8.34 mV below vctrl at the window's top, so the
target failed there. The window is the span where the replica holds its
output within 10 mV of vctrl, so its ends are now held to 10 mV and the
lock points to 5 mV (da9adda). The table below gives the replica output
less vctrl at each band's lock point, the bias loop's phase margin there
and the ring's frequency deviation per mV of vdd ripple at 25 MHz, with
vctrl riding on vdd as C1 holds it. At ss bands 4 to 7 do not reach
4.0 GHz inside the window and are checked at its end, outside the lock
figures. A figure in brackets is taken at the window's end.

====  ==========  ==========  ==========  =========  =========  =========  =========  =========  =========
Band  Replica tt  Replica ss  Replica ff  Margin tt  Margin ss  Margin ff  Supply tt  Supply ss  Supply ff
      (mV)        (mV)        (mV)        (deg)      (deg)      (deg)      (MHz/mV)   (MHz/mV)   (MHz/mV)
====  ==========  ==========  ==========  =========  =========  =========  =========  =========  =========
0     -1.50       -0.76       -2.53       81.8       75.6       88.0       0.865      0.505      1.268
1     -0.60       +0.55       -2.03       78.4       75.1       86.0       0.700      0.403      1.185
2     +0.13       +1.42       -1.53       76.4       76.8       84.2       0.590      0.427      1.034
3     +0.64       +2.19       -1.05       76.1       80.2       82.3       0.512      0.501      0.954
4     +0.97       (+2.64)     -0.58       76.7       (82.5)     80.2       0.495      (0.512)    0.809
5     +1.23       (+2.64)     -0.17       77.7       (82.6)     78.5       0.538      (0.466)    0.726
6     +1.45       (+2.64)     +0.20       79.1       (82.7)     77.4       0.573      (0.426)    0.640
7     +1.66       (+2.64)     +0.51       80.5       (82.7)     77.0       0.656      (0.392)    0.561
====  ==========  ==========  ==========  =========  =========  =========  =========  =========  =========

vbp lies within about half the replica's offset of vctrl in every band, at
most 1.29 mV. Over the whole window the replica output lies within 4.40,
8.34 and 3.83 mV of vctrl at tt, ss and ff, and the least margin at either
window end is 82.7 degrees. The bias loop's unity-gain frequency at the
least margin is 4.7, 3.7 and 6.2 GHz. At tt a transient of band 3 with
5 mV of 25 MHz ripple on vdd read 0.524 MHz/mV against the estimate's
0.512. The replica bias of f0a4010 (make bias_checks at b74576c) gave
replica offsets at the lock points up to 7.28 mV at tt (band 7), 6.66 mV at
ss and 3.90 mV at ff, 88 to 94 degrees of margin, and a worst supply
response of 1.502, 0.982 and 3.001 MHz/mV at tt, ss and ff, so the
present cell cuts the worst supply response by 42 to 58 %. The bench runs
outside signoff and CI, at 1050, 669 and 824 CPU s at tt, ss and ff.

5 Characteristic curves
-----------------------

5.1 Tuning curves
~~~~~~~~~~~~~~~~~

The ring's frequency in every band across its tuning window at tt is shown
below. The shaded area is the specification's range of 3.2 to 4.8 GHz, and
the dashed line marks 4.0 GHz.

.. figure:: tuning_tt.png
   :width: 560px

   Tuning curves at tt from make ring_curve CORNER=tt at commit 969511a,
   2026-12-23 (ring bench with the middle of every window, 352 CPU s), drawn
   by scripts/plot_tuning.py. Schematic.

That run gave a range of 1.016 to 10.23 GHz and a least overlap of 94.7 %,
the figures of the sign-off run of 969511a.

5.2 Lock transient
~~~~~~~~~~~~~~~~~~

The phase error and vctrl of the settling run at tt are shown below.

.. figure:: lock_tt.png
   :width: 560px

   Settling run of the loop bench at tt in the clean-clone sign-off run of
   969511a, 2026-12-23 (behavioural ring and divider, transistor detector,
   pumps and filter), drawn by scripts/plot_lock.py from the bench's
   lock.csv. Schematic with behavioural ring and divider.

That run reads a settling time of 73.78 ns and a static phase error of
-2.50 ps at tt.

5.3 Phase noise
~~~~~~~~~~~~~~~

The estimated phase noise at tt by source is shown below. It is an estimate
from the ring's impulse sensitivity function and the device noise of
.noise at DC bias points, with a reference floor of -150 dBc/Hz taken as an
assumption.

.. figure:: phase_noise_tt.png
   :width: 560px

   Phase noise by source at tt from the model bench in the clean-clone
   sign-off run of 969511a, 2026-12-23 (371 CPU s), drawn by
   scripts/plot_phase_noise.py from the noise.csv that scripts/jitter.tcl
   writes in the bench's run folder. Model, estimate.

Below about 2 MHz the noise is set by pump_i, and above it by the replica
bias. The free-running ring reads -87.0 dBc/Hz at 1 MHz.

6 Power
-------

6.1 Loop and phase buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~

The power of the loop and the eight phase buffers at 4.0 GHz, from the
short transistor run without a step in the sign-off run of 969511a, is
given in this table. The lane stand-ins sit on their own supply and are
not counted.

===================================  =====  =====  =====  ==============
Figure                               tt     ss     ff     Limit
===================================  =====  =====  =====  ==============
Loop and phase buffers (mW)          4.68   2.94   6.55   20 at tt
===================================  =====  =====  =====  ==============

The eight phase buffers alone draw 0.25 to 0.60 mW at the crossings (div
bench of make crossings at commit 6022449, section 12).

6.2 Power by block
~~~~~~~~~~~~~~~~~~

The power of each block group at tt is given in the table below. It comes
from the transistor loop held in lock without ripple, each group on its own
supply meter, averaged over ten reference cycles at the loop bench's 5 ps
step (make power_split at 969511a, 2026-12-23, schematic). The groups add up
to 4.671 mW, 0.1 % below the loop bench's 4.675 mW in the sign-off run of
the same commit.

=============================================  ==========  =====
Block group                                    Power (mW)  Share
=============================================  ==========  =====
Ring, four delay cells and band banks          3.176       68.0 %
Replica bias and start-up                      0.731       15.6 %
Two pumps with one-shots, filter and preset    0.123       2.6 %
PFD                                            0.003       0.1 %
Converters and divider                         0.207       4.4 %
Phase buffers                                  0.431       9.2 %
Total                                          4.671       100 %
=============================================  ==========  =====

The lane drivers are not part of this figure. Their power is given in
section 8.

7 Random jitter estimate
------------------------

The integrated random jitter from 10 kHz to 100 MHz at tt is estimated from
the ring's impulse sensitivity function, found by charge kicks in a
transient, and from .noise at DC bias points of the bias and the pumps. It
is an estimate and not a noise simulation. The share of each source is
given in this table, and the shares add as powers.

==========================================  ==========
Source                                      ps rms
==========================================  ==========
Ring, from its ISF                          1.096
Replica bias and vbp buffer                 2.064
Integral pump, pump_i                       1.877
Proportional pump, pump_p                   0.618
Reference floor, -150 dBc/Hz (assumed)      0.119
Total                                       3.063
==========================================  ==========

These figures come from the model bench at tt in the sign-off run of
969511a (clean-clone CI, 2026-12-23), in lock band 3 at a vctrl of
0.3965 V, and repeat those of the run of 3c221e3. The ISF has an rms of 0.346 and q_max is 33.3 fC on each node.
The row's limit is 4 ps, so it is met. On the cells of 0e1c739 the bias
gave 7.27 ps of 7.69 ps, 96 % of it white noise of the replica amplifier
and the replica half-cell, which carried a twenty-fourth of a stage's
current (failure note 1.14 of Design failures). The replica and the vbp
buffer are now copies of the delay cell at 96 and 32 fins and the
amplifier has 24 times its former fins and current, with pump_p and C2
four times wider to follow g_mB. pump_i and the bias now share the
estimate about equally.

8 Lane distribution
-------------------

The eight phases reach the four lanes of the receive macro through lane
drivers. Each phase buffer output drives four lane drivers, one for each
lane, and each lane driver (an inverter of 3 fins into one of 12 fins)
drives its own route to one of the eight inputs of its lane's phase
interpolator. The interpolator is later work, so a kit INVx2 on vddl, the
input buffer of one interpolator branch, stands for each of its inputs. On
a rising edge at tt the four lane drivers of one phase draw 0.98 fC from the
phase buffer, where the INVx3 stand-in of the other benches draws 1.22 fC,
so the loop's figures are taken with a slightly heavier load than the
distribution presents.

The lanes lie 30 um apart, lane 0 15 um from the phase buffers and lane 3
at 105 um. Each route is minimum-width M4 at the layer values of the asap7
platform of OpenROAD-flow-scripts (20.3 Ohm/um and 0.189 fF/um), written as
three pi sections of ideal R and C that scale with rfac and cfac. The routes
at the typical corner are given in this table.

====  ==========  =======  ======
Lane  Route (um)  R (Ohm)  C (fF)
====  ==========  =======  ======
0     15          305      2.8
1     45          914      8.5
2     75          1523     14.2
3     105         2132     19.8
====  ==========  =======  ======

The lanes bench runs the ring at its lock bias with the phase buffers, the
lane drivers and all four lane loads, retuned to 250 ps as the spacing bench
retunes it. The phase spacing is taken at the eight inputs of each lane's
interpolator as the deviation of adjacent rising crossings from 31.25 ps.
At ss it is the worst over the spacing bench's 30 mismatch seeds, with a
threshold offset on every device, and at tt and ff it is that of the
circuit without mismatch. The figures by corner are given in the table
below (run_bench lanes at 2a18a0c, 2026-12-22, schematic).

==============================================  =====  =====  =====
Figure                                          tt     ss     ff
==============================================  =====  =====  =====
Spacing error at lane 3 (ps)                    0.035  27.14  0.044
Spacing error at lane 0 (ps)                    0.036  24.14  0.048
Spacing error at the phase buffer outputs (ps)  0.035  24.38  0.044
Spacing error at the ring outputs (ps)          0.046  1.214  0.050
Lane driver power (mW)                          0.932  0.905  0.911
==============================================  =====  =====  =====

The lane drivers take 0.932 mW at tt, beside the 3.956 mW of the loop and
phase buffers. Without mismatch every lane keeps the ring's spacing within
0.05 ps. With mismatch at ss the phase buffers alone put 24.38 ps on the
worst pair, because their 2-fin pairs and mirrors carry 10.6 mV of
threshold sigma a device where the delay cells carry 1.1 mV, and lane 3
reads 27.14 ps against the 3 ps of the stretch row lane_spacing (failure
note 9.4). The row phase_spacing is taken at the ring outputs and does not
see the buffers. Buffers with 192-fin pairs and mirrors brought lane 3 to
3.431 ps at ss, but stalled the model and loop benches and drew about
1.1 mW each, so they were not kept (failure notes 9.6 and 9.7).
Buffers AC-coupled into self-biased 40-fin inverters read 0.57 to
1.29 ps at lane 3 on the three ss seeds that finished and 0.049 ps at tt,
but the ss run did not finish and the loop benches were not run on them,
so they were not kept either (failure note 9.8).

9 Control logic implementation
------------------------------

pll_ctrl is synthesised by Yosys (read_slang) and placed and routed by
OpenROAD-flow-scripts on the kit's stock asap7 platform at 250 MHz, from
the SystemVerilog to detailed route. ref_clk and fb_clk are declared as
asynchronous clocks of 4 ns, because the feedback count crosses as a Gray
code through two flip-flops. The flow repairs setup and hold at the slow
and fast corners with a hold margin of 20 ps. The routed block holds 1754
cells (206.86 um2 of cell area), of which 206 are hold buffers added after
clock tree synthesis (make flow at 0ff7c49, 2026-12-23). Timing is read on parasitics
extracted by OpenRCX, one corner at a time, with a 5 % derate early and
late.

The slack at each corner is given in the table below (make flow at 0ff7c49,
2026-12-23, routed logic). The detailed router left no violation.

======  ================  ===============
Corner  Setup slack (ns)  Hold slack (ns)
======  ================  ===============
slow    1.375             0.064
fast    2.730             0.016
======  ================  ===============

Without hold repair the same block reads a hold slack of -0.185 ns at the
slow corner and -0.104 ns at the fast one (the flow bench on a copy of
0ff7c49 with tests/faults/flow_hold.patch applied), so the fault
fault_flow_hold fails the row hold_slack.

.. figure:: pll_ctrl_routed.png
   :width: 60 %

   Routed pll_ctrl, metals M1 to M7, drawn by scripts/plot_routed.py from
   the flow's routed database (make routed_png at 69c80d1).

10 Supply ripple
----------------

The whole transistor loop is run at tt in lock with 20 mV peak to peak of
ripple at 25 MHz on vdd, through a 0.1 Ohm source, for 200 ns at a 2.5 ps
maximum step. The ripple starts at the detector's enable near 16 ns. The
time interval error of ph0 is taken at its rising edges through 0.35 V over
the last 100 ns, against an ideal 4.0 GHz clock whose phase is fitted to the
same edges by least squares.

The TIE at both steps is given in the table below (run_bench ripple tt at
828f38d, 2026-12-22, schematic). The run at 1.25 ps is made once outside CI
to check the step.

==========================================  ===========  ============
Figure                                      2.5 ps step  1.25 ps step
==========================================  ===========  ============
Added TIE, peak to peak (ps)                24.90        24.46
TIE rms (ps)                                7.539        7.554
25 MHz component, peak to peak (ps)         21.42        21.47
CPU of the whole bench (s)                  1997         3220
==========================================  ===========  ============

The stretch row's 8 ps is not met. The error is the ring's own, since its
zero crossings read 24.4 ps peak to peak and the phase buffer adds 1.3 ps.
vctrl follows vdd within the ripple's 20 mV, as C1 and C2 return to vdd, and
at 25 MHz, about twice the loop bandwidth, the loop takes little of the
ring's remaining supply sensitivity off. The two halves of the window read
22.8 and 23.4 ps, so a small part of the ripple's onset is still in the
figure (failure notes 4.30 and 4.31).

11 Doubled wire loads
---------------------

The ring and its replica bias are the blocks most sensitive to parasitics,
so every margin is also taken with all their wire loads doubled. make wire2
runs the ring, held, spacing, model and loop benches at tt, ss and ff with
wire = 2, and scripts/wire_table.py sets each row's figure and margin at
wire 1 and 2 against the locked limits, with the wire-1 figures from make
corners or from a sign-off report.

Every bench of make wire2 has run at wire 2 at tt, ss and ff on the present
cells: the ring (commits 0b923cd and b7d4ac3), the model (ba2e523 at tt and
ss, aa16c4e at ff) and the spacing and loop benches (6306828), all on
2026-12-21 with the circuits of the clean-clone run of commit 14efdd2. Those
runs used the benches before the clamped start and the held bench, and make
wire2 has not been run again on the present benches. The model at ff ran
after the repair of the bias start-up deck (failure note 5.18), the only
change to the model bench between those commits. The spacing figures at
both wire loads come from the open ring scaled to 250 ps, before each seed
was retuned.

The margins at both wire loads are given in the table below, written by
scripts/wire_table.py --wire2 build/wire2 --report
build/signoff/pll/report.json --commit 14efdd2 --benches "ring spacing model
loop". Wire 1 is the sign-off report of 2026-12-21 19:51 UTC at commit
14efdd2, verdict OPEN, and wire 2 the bench runs in build/wire2 at commits
0b923cd, 6306828, aa16c4e, b7d4ac3 and ba2e523, started from 2026-12-21
16:45 UTC to 22:48 UTC. A margin is the distance of the figure inside its
limit, in the row's unit, and is negative for an unmet row. The change is
the margin at wire 2 less that at wire 1.

===============  ======  ======  ================  ======  ================  =============  ============
Row              Corner  Wire 1  Margin at wire 1  Wire 2  Margin at wire 2  Margin change  Limit
===============  ======  ======  ================  ======  ================  =============  ============
ring_low         tt      1.227   1.973             1.222   1.978             0.0054         ≤ 3.2 GHz
ring_low         ss      1.261   1.939             1.26    1.94              0.00076        ≤ 3.2 GHz
ring_low         ff      1.298   1.902             1.289   1.911             0.00927        ≤ 3.2 GHz
ring_high        tt      9.725   4.925             9.667   4.867             -0.05775       ≥ 4.8 GHz
ring_high        ss      5.196   0.3961            5.169   0.3694            -0.02677       ≥ 4.8 GHz
ring_high        ff      15.77   10.97             15.67   10.87             -0.1052        ≥ 4.8 GHz
band_overlap     tt      94.03   84.03             94.12   84.12             0.0942         ≥ 10 %
band_overlap     ss      78.01   68.01             78.27   68.27             0.2625         ≥ 10 %
band_overlap     ff      95.64   85.64             95.92   85.92             0.2856         ≥ 10 %
divider_fastest  tt      16      0                 16      0                 0              = 16
divider_fastest  ss      16      0                 16      0                 0              = 16
divider_fastest  ff      16      0                 16      0                 0              = 16
phase_spacing    ss      1.188   1.812             1.185   1.815             0.0029         ≤ 3 ps
bandwidth_low    tt      9.394   1.394             9.398   1.398             0.004          ≥ 8 MHz
bandwidth_low    ss      11.37   3.37              11.37   3.37              0              ≥ 8 MHz
bandwidth_low    ff      8.599   0.599             8.654   0.654             0.055          ≥ 8 MHz
bandwidth_high   tt      13.72   2.28              13.73   2.27              -0.01          ≤ 16 MHz
bandwidth_high   ss      11.75   4.25              11.75   4.25              0              ≤ 16 MHz
bandwidth_high   ff      11.86   4.14              11.87   4.13              -0.01          ≤ 16 MHz
damping          tt      1.039   0.339             1.04    0.34              0.001          ≥ 0.7
damping          ss      1.911   1.211             1.908   1.208             -0.003         ≥ 0.7
damping          ff      0.7288  0.0288            0.7289  0.0289            0.0001         ≥ 0.7
lock_time        tt      4.548   5.452             4.548   5.452             0              ≤ 10 us
lock_time        ss      4.548   5.452             4.548   5.452             0              ≤ 10 us
lock_time        ff      4.804   5.196             4.804   5.196             0              ≤ 10 us
jitter           tt      7.659   -3.659            7.652   -3.652            0.007          ≤ 4 ps
lock_tt          tt      225.7   174.3             233.7   166.3             -8             ≤ 400 ns
lock             tt      225.7   174.3             233.7   166.3             -8             ≤ 400 ns
lock             ss      49.75   350.2             49.75   350.2             0              ≤ 400 ns
lock             ff      169.8   230.2             173.8   226.2             -4             ≤ 400 ns
ratio            tt      16      0                 16      0                 0              = 16
ratio            ss      16      0                 16      0                 0              = 16
ratio            ff      16      0                 16      0                 0              = 16
static_phase     tt      -4.492  15.51             -4.449  15.55             0.043          -20 to 20 ps
static_phase     ss      -5.73   14.27             -5.957  14.04             -0.227         -20 to 20 ps
static_phase     ff      -2.544  17.46             -2.8    17.2              -0.256         -20 to 20 ps
spur             tt      -60.9   28.9              -60.32  28.32             -0.58          ≤ -32 dBc
spur             ss      -59.78  27.78             -59.17  27.17             -0.61          ≤ -32 dBc
spur             ff      -90.54  58.54             -76.92  44.92             -13.62         ≤ -32 dBc
power            tt      3.958   16.04             3.966   16.03             -0.008         ≤ 20 mW
model_agreement  tt      5.853   14.15             4.341   15.66             1.512          ≤ 20 %
model_agreement  ss      11.62   8.38              11.4    8.6               0.22           ≤ 20 %
model_agreement  ff      2.849   17.15             3.776   16.22             -0.927         ≤ 20 %
===============  ======  ======  ================  ======  ================  =============  ============

Every row met at wire 1 is met at wire 2 where the bench ran. Doubling the
wire loads slows the fastest ring points by 0.5 to 0.7 % and takes
0.027 GHz from ring_high's margin at ss (0.396 to 0.369 GHz), and every held
run still counts 16. The phase spacing over 30 seeds at ss moves from 1.188
to 1.185 ps. The loop settles up to 8 ns later and its static error moves by
0.26 ps at most. The ff spur reads -76.9 dBc against -90.5 dBc. Both lie far
inside the row, and whether the difference comes from the loop or from the
fit's floor was not examined. The model bench moved no figure by more than
1.3 % at tt and ss. At ff the narrowest lockable band widens from 8.599 to
8.654 MHz, and the widest band (11.87 MHz), the least damping (0.7289) and
the lock from reset (4.804 us) stay where they were.

12 Crossings
------------

Each block's shortest bench also runs once at the crossings of the
specification's supply, temperature and passive ranges that the three
corners leave out. make crossings runs them outside CI and records every
run with its command, commit, exit status and CPU time, and
scripts/crossings_table.py collects the figures of every run, failed ones
too. The crossings are listed in this table.

========  =======  ===========  =======  ==========
Crossing  Process  Temperature  vdd      rfac, cfac
========  =======  ===========  =======  ==========
ss_cold   ss       -40 C        0.665 V  1.2
ff_hot    ff       125 C        0.665 V  0.8
ss_rc     ss       125 C        0.665 V  0.8
ff_rc     ff       -40 C        0.735 V  1.2
========  =======  ===========  =======  ==========

The ring bench stands for the delay cells, band loads and replica bias, and
for the divider under held pumps. The model bench stands for the bias
start-up, both pumps in the loop, the loop filter and the one-shot, the div
bench for the detector, converter, divider and phase buffers, the pump bench
for the charge pump, and the preset bench for the vctrl preset against the
tuning window.

The benches gave the figures of this table, from make crossings with
RING_JOBS=1 on the cells of 969511a, run at commits fba0e7e to c32c6d9,
which differ from it only in documents, from 2026-12-23 16:06 UTC to
16:30 UTC (table by scripts/crossings_table.py). Every run ended with exit
status 0, in 8 to 1291 CPU s, 5.3 CPU hours in all.

======  ================================  ==========================  ====================  =========  =======  =========
Bench   Figure                            ss_cold                     ff_hot                ss_rc      ff_rc    Limit
======  ================================  ==========================  ====================  =========  =======  =========
ring    fmin_ghz (ring_low)               1.033                       2.435                 1.423      1.049    ≤ 3.2 GHz
ring    fmax_ghz (ring_high)              6.655                       13.15                 8.614      12.74    ≥ 4.8 GHz
ring    overlap_pct (band_overlap)        89.28                       89.72                 90.29      95.65    ≥ 10 %
held    div_ratio_fast (divider_fastest)  16                          16                    0 (unmet)  16       = 16
held    fast_ring_ghz                     8.782                       16.521                11.198     15.547   —
held    fast_swing_mv                     376.1                       288.1                 301.1      385.4    —
model   bw_min_mhz (bandwidth_low)        11.62                       11.11                 11.18      9.075    ≥ 8 MHz
model   bw_max_mhz (bandwidth_high)       17.53 (unmet)               11.91                 13.56      13.24    ≤ 16 MHz
model   zeta_min (damping)                1.382                       1.291                 1.565      0.9198   ≥ 0.7
model   lock_us (lock_time)               5.06                        4.548                 4.548      4.804    ≤ 10 us
model   window_low_v                      0.2900                      0.3350                0.3350     0.3350   —
model   window_high_v                     0.3800                      0.4700                0.4800     0.4750   —
model   preset_v                          0.3613                      0.4090                0.4112     0.3989   —
model   preset_share_pct                  79.3                        54.8                  52.5       45.6     —
model   lock_band                         0                           7                     2          5        —
model   startup_us                        0.798                       0.2513                0.3942     0.367    —
model   kick_limit_ps                     530.5                       229.6                 364.4      224.2    —
div     pfd_gain_sign                     +1                          +1                    +1         +1       —
div     div_fmax_ghz                      20                          20                    20         20       —
div     buf_skew_ps                       0.0                         0.0                   0.0        0.0      —
div     buf_power8_mw                     0.250                       0.388                 0.257      0.599    —
pump    match_window_low_v                0.287                       0.338                 0.338      0.338    —
pump    match_window_high_v               0.487                       0.487                 0.500      0.525    —
pump    offset_equiv_ps                   0.22                        0.14                  -0.00      -0.32    —
pump    pump_i_ua                         1.339                       3.764                 2.329      3.765    —
pump    pump_p_ua                         74.958                      210.774               130.423    210.842  —
preset  window_low_v                      0.2900                      0.3350                0.3350     0.3350   —
preset  window_high_v                     0.3800                      0.4700                0.4800     0.4750   —
preset  preset_v                          0.3613                      0.4090                0.4112     0.3989   —
preset  preset_share_pct                  79.3                        54.8                  52.5       45.6     —
preset  tap_kohm                          18.44                       7.637                 12.65      6.398    —
ring    ss_cold                           fba0e7e                     2026-12-23 16:06 UTC  0          191      —
ring    ff_hot                            fba0e7e                     2026-12-23 16:06 UTC  0          134      —
ring    ss_rc                             fba0e7e                     2026-12-23 16:06 UTC  0          134      —
ring    ff_rc                             fba0e7e                     2026-12-23 16:06 UTC  0          206      —
held    ss_cold                           fba0e7e                     2026-12-23 16:06 UTC  0          1291     —
held    ff_hot                            fba0e7e                     2026-12-23 16:06 UTC  0          637      —
held    ss_rc                             fba0e7e                     2026-12-23 16:06 UTC  0          608      —
held    ff_rc                             fba0e7e                     2026-12-23 16:08 UTC  0          1018     —
model   ss_cold                           fba0e7e                     2026-12-23 16:08 UTC  0          273      —
model   ff_hot                            fba0e7e                     2026-12-23 16:09 UTC  0          185      —
model   ss_rc                             fba0e7e                     2026-12-23 16:10 UTC  0          186      —
model   ff_rc                             fba0e7e                     2026-12-23 16:12 UTC  0          270      —
div     ss_cold                           fba0e7e                     2026-12-23 16:13 UTC  0          134      —
div     ff_hot                            fba0e7e                     2026-12-23 16:13 UTC  0          144      —
div     ss_rc                             fba0e7e                     2026-12-23 16:15 UTC  0          151      —
div     ff_rc                             fba0e7e with local changes  2026-12-23 16:15 UTC  0          143      —
pump    ss_cold                           bf7f08f                     2026-12-23 16:16 UTC  0          13       —
pump    ff_hot                            bf7f08f                     2026-12-23 16:16 UTC  0          11       —
pump    ss_rc                             c32c6d9                     2026-12-23 16:17 UTC  0          11       —
pump    ff_rc                             c32c6d9                     2026-12-23 16:17 UTC  0          11       —
preset  ss_cold                           c32c6d9                     2026-12-23 16:17 UTC  0          54       —
preset  ff_hot                            c32c6d9                     2026-12-23 16:17 UTC  0          8        —
preset  ss_rc                             c32c6d9                     2026-12-23 16:17 UTC  0          8        —
preset  ff_rc                             c32c6d9                     2026-12-23 16:17 UTC  0          50       —
======  ================================  ==========================  ====================  =========  =======  =========

Two rows are missed at a crossing. At ss_cold the model bench reads
bandwidth_high 17.53 MHz against 16 MHz in band 0, which locks at 0.344 V
in a window of 0.29 to 0.38 V, and the preset lies at 79 % of that window.
At ss_rc the held bench counts 0 with DN held from the top of the pump's
range in band 7 (vctrl 0.665 V), where the ring runs at 0.770 GHz with a
swing of 102 mV and the converter gives no whole divider cycle of 16 in
12. In the loop a ring this slow makes the feedback late, so the detector
turns to UP and brings vctrl down, but the count is a miss of the row as
the held bench reads it. Both stand on the open items of section 13
(crossing_bw and crossing_held). Every other row is met at every crossing,
with the least damping 0.92 (ff_rc) and lock from reset at most 5.06 us.

13 Open items
-------------

A row that is not met, and a part that is not built, stands on the pending
list of the sign-off with its reason, and no release is cut while one does.
The open items are given in this table.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Item
     - Reason
   * - logic_plant
     - The logic bench still runs on the plants copied from model bench runs
       on the cells of d4120ca. On the plant of tt written by make plant on
       the cells of d1e1973 the case slip_every_16 fails two checks (make
       logic at 759f4af), because each slip injected every 16 cycles is
       partly won back within its own reference period and the logic
       declares lock over windows that hold a slip (failure notes 6.13 and
       6.14). Every other case passes on the new plants at tt, ss and ff. A
       lock rule that also bounds the feedback phase is still to come.
   * - supply_tie
     - Stretch row. 20 mV peak to peak at 25 MHz on vdd gives 19.46 ps of
       TIE against 8 ps in the clean-clone CI run of 3c221e3 (24.90 ps on
       the former replica bias, section 10). The scaled replica bias, the
       first recorded repair, cut the ring's worst supply response at
       25 MHz by 42 to 58 % (section 4.5). Two more recorded attempts are
       still to come.
   * - lane_spacing
     - Stretch row. Lane 3 reads 28.60 ps at ss against 3 ps in the
       clean-clone CI run of 3c221e3 (27.14 ps at 2a18a0c), 24.38 ps of it
       from the phase buffers (section 8). Three recorded resizes of the
       phase buffer reached 3.431 ps with 192-fin pairs and mirrors, but
       stalled the model and loop benches at tt and drew about 1.1 mW a
       buffer, so the buffers stay as they were (failure notes 9.6 and
       9.7).
   * - window_top_cold
     - The window-top search shared by every bench still reads 3 ns runs of
       band 7 from a uic start. At ss cold band 7 settled at 0.661 GHz at the
       window's top of 0.405 V, where that run read 1.00 GHz (run_bench ring
       ss name=ss_cold temp=-40 at 1d2deea), so the search can keep a top
       where the heaviest band runs below 1 GHz. The crossings have not been
       run again on the present benches.
   * - crossing_bw
     - At ss_cold the model bench reads 17.53 MHz against the 16 MHz of
       bandwidth_high on the cells of 969511a (section 12), band 0 locking
       at 0.344 V with the preset at 79 % of the window, and the C2 pole
       lies at 5.4 times the bandwidth at ss where the plan asks for 6. A
       repair must curb only the growth of the pumps' currents below the
       lock points of tt, ss and ff.
   * - crossing_held
     - At ss_rc the held bench counts 0 in band 7 with DN held from the top
       of the pump's range, where the ring runs at 0.770 GHz with a swing
       of 102 mV (section 12).
   * - buffer_jitter
     - The phase buffers' and lane drivers' own added jitter is in no
       estimate yet.
   * - loop_tail_ss
     - At ss the settling run's slow pole is 300 to 380 ns, so both step
       signs reach the run's limit of 482 ns with about 3.5 ps of fitted
       tail left and the static error rests on a fit over 1.1 to 1.4 time
       constants (run_bench LOOP_FORM=settle at 2e7ee1a, failure note 4.23).
       A longer run at ss, or a slow pole taken from the model, is still to
       come.
   * - pullin_runs
     - The transistor pull-in runs from a ring 10 % slow and fast at tt and
       ss kept the ring running but had not reached lock when they were
       stopped, so no lock time is recorded (make pullin on the cells of
       d4120ca).
   * - large_step
     - Beyond the one-shot's limit (314 ps at tt, 165 ps at ff) the loop
       loses its damping. The whole transistor loop at tt read a settling
       time of 410.3 ns against 400 ns from a -300 ps step (LOOP_FORM=whole
       LOOP_STEP_PS=-300 on f0cbf03), and pull-in from 9 to 12 % off swings
       for hundreds of nanoseconds. A repair chosen on the per-cycle model
       is still to come.
