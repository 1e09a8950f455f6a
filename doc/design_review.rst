.. ---------------------------------------------------------------------------
.. design_review.rst  review findings on the PLL plan and their cover
.. ---------------------------------------------------------------------------

Design review
=============

1 Findings on the plan
----------------------

The plan was read by reviewers who had only the specification, the plan and
the locked limits. Each finding below is a failing case that they worked out
by hand, the fix taken into the plan, and the run that covers it. Severity
is high where the case stops the loop from locking or signs off a wrong
figure, and medium where it costs time or hides a fault.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - Successive approximation ends on a code that counts 67 at tt (4.0 GHz
       lies 18 mV of vctrl away in the next band), and at ss it can keep 000,
       which was never counted. With a one-count tolerance band_fail fires on
       a healthy PLL.
     - high
     - Count the kept code and its neighbour across 64 after the three
       trials and keep the nearer one. band_fail is judged only after the
       loop is closed, by lock within a timeout and one retry on the other
       neighbour. Lock tolerance and timeout are separate registers.
     - Logic bench cases with the target on either side of a code boundary,
       000 and 111 kept, and a plant no band can lock; model lock_time (both
       met in the run of .ci/run at commit 2f95175).
   * - DR-02
     - A 100 kOhm preset tap with C1 of 6 pF at ss is still charging when the
       first window is counted, so the first trial reads the ring about 16
       counts fast.
     - high
     - The tap's Thevenin resistance is at most 20 kOhm and the tap is off
       while hold is low. The logic waits the larger of twice the bias
       start-up time and five tap time constants, at ss with rfac and cfac
       at 1.2.
     - vctrl_preset is sized to the 20 kOhm bound. The model bench runs
       the start-up from zero, and lock_time is met (the run of .ci/run at commit 2f95175).
   * - DR-03
     - With vctrl at the pump's floor in the lightest band at ff, the ring
       outruns the divider, dropped edges make the feedback look slow, UP
       persists and the loop holds a false lock.
     - high
     - The converter and divider must divide by exactly 16 at the fastest
       reachable condition: lightest band, vctrl at the pump's lowest
       output, fast corner.
     - Ring bench figure div_ratio_fast (row divider_fastest) at every
       corner, 16 at tt, ss and ff in the run of .ci/run at commit 2f95175 after the one-shot repair
       (failure notes 1.5 and 1.8).
   * - DR-04
     - Started from the preset with a frequency error, the ss loop enters
       the 5 ps band only after 406 to 420 ns, and a model comparison
       divided by a 100 ps step is swamped by the pull-in peak.
     - high
     - The transistor run starts at the lock-point vctrl of its band at that
       corner with a phase error of at least 200 ps, a pure phase step.
       Pull-in belongs to the model's lock_time, and the model comparison
       takes each trajectory less its own final mean.
     - Loop bench rows lock_tt, lock and model_agreement (the run of .ci/run at commit 2f95175: met at tt
       and ss, no ff figure, pending).
   * - DR-05
     - Centred at 12 MHz by the continuous formulas, a per-cycle model with
       the C2 pole gives 14.5 MHz at tt and over 16 MHz at ff in the
       heaviest band. At ss the C2 pole sits only 3.6 times above the
       bandwidth.
     - high
     - Centre at 10 MHz by the continuous formula, check with the per-cycle
       model including the C2 pole and the detector delay, and size C2 for
       six times the bandwidth at ss with cfac at 1.2.
     - Model rows bandwidth_low, bandwidth_high and damping, met at every
       corner in the run of .ci/run at commit 2f95175.
   * - DR-06
     - pump_p moves vbp with vbn held by the amplifier, so the ring's gain
       to vbp (K_p) is 0.4 to 0.75 of K_v. A damping of 1.0 designed with
       K_v falls to 0.4 to 0.75.
     - high
     - Measure K_p per band with vbn held, use R_eff = (I_cp2 / I_cp1)
       (K_p / K_v) / g_mB, and set I_cp2 from the measured K_p.
     - The model bench measures K_v and K_p per band. Row damping is met
       at every corner and model_agreement at tt and ss in the run of .ci/run at commit 2f95175.
   * - DR-07
     - The whole loop holds about 350 devices, so settling from the preset
       for 440 ns plus the model steps passes the bench's 30-minute limit.
     - medium
     - The pure phase step of DR-04 settles sooner, and signoff runs
       benches and corners side by side. The repaired loop took about an
       hour of CPU at tt and ss, so the loop bench now runs the two runs of
       the specification at every corner (settling run on a behavioural
       ring and divider, ten transistor cycles from lock).
     - CPU time of the loop bench at tt and wall time of the CI run, both
       in the README.
   * - DR-08
     - At a 1.25 ps step the ripple run buys only 110 ns, all inside the
       loop's settling after the ripple starts.
     - medium
     - 2.5 ps step and 200 ns, with TIE over the last 100 ns; the step
       error is checked once at 1.25 ps outside CI.
     - Ripple bench at tt (run_bench ripple tt at 828f38d): 24.90 ps of
       TIE at 2.5 ps and 24.46 ps at 1.25 ps, 1.8 % apart.
   * - DR-09
     - If each band tunes 1.5 times across a wide window, swapping the
       weights of band bits 0 and 2 still leaves 32 % overlap, so the
       planted band_load fault moves no row.
     - medium
     - The tuning window also requires the pump's up and down currents to
       agree within 10 %, and the band_load slip is chosen after the ring
       is measured.
     - Ring bench: the window includes the pump-match condition. The
       band_load fault comes with the faults (pending).

2 Findings of the second review
-------------------------------

A second read of the plan and the specification raised three more cases.
Each is answered below with the run that shows it, or with the part that it
waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - The fastest-ring divider test sets vctrl to the pump's floor but
       leaves pump_p out. In a false lock UP is held nearly all the time,
       so pump_p also pulls vbp below vctrl, about 0.8 GHz more, and the
       ring swing shrinks. A divider that fails there passes the row.
     - high
     - The fastest condition is run with pump_i and pump_p both connected
       and UP held, in the lightest band at the pump's lowest output.
     - Ring bench figure div_ratio_fast at every corner, run with both
       pumps and UP held. The first loop failed it (the ring stopped); with
       the one-shot it reads 16 at every corner in the run of .ci/run at commit 2f95175.
   * - DR-11
     - With vctrl at its limit and the ring 1 % slow, each 64-cycle window
       reads 63 or 64, always within the one-count tolerance. The logic
       keeps locked while the feedback slips a cycle every 400 ns, and a
       single slip after a disturbance is missed too.
     - high
     - The logic accumulates the feedback-minus-reference count across
       windows without clearing it, and clears locked and sets lost_lock
       when it moves two counts from its value at lock.
     - Logic bench cases slow_ring_at_limit and single_slip, met in the run of .ci/run at commit 2f95175.
   * - DR-12
     - TIMEOUT counts reference cycles in an 8-bit register, at most 255.
       Four lock windows need 256 cycles, so the timeout always comes
       first and band_fail is raised on a healthy PLL.
     - high
     - TIMEOUT counts 64-cycle windows.
     - Logic bench case largest_lockcfg, met in the run of .ci/run at commit 2f95175.

3 Findings on the first transistor loop
---------------------------------------

The first transistor loop was read as at a design review, from its netlists,
benches, failure notes and measured figures, with transistor runs of the
loop bench started away from the lock point. Findings R-1 to R-8 are
repaired. The ring bench has run at the four crossings, and every bench of
make wire2 at wire 2, on the present cells. Its miss at ss cold stands on
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - Started in band 3 at tt with the ring 14 % slow, the detector's UP
       pulses pull vbp 57 mV under vctrl and the ring stops for 110 ns. The
       held offset of pump_p, I_cp2/g_mB, is about 85 mV at tt, while the
       symmetric load tolerates about 45 mV at tt and 15 mV at ss.
     - high
     - Each request reaches pump_p through a one-shot (cell one_shot), so a
       held request gives one kick of about 15 mV on vbp that decays in
       C2/g_mB. The pulse comes from an inverter starved by a pump tail fin,
       so its charge follows the pump current over corners. pump_i still
       takes the whole request. A bias that keeps the ring symmetric under
       the kick was tried and dropped (failure notes 1.9 and 1.10).
     - Ring bench figure div_ratio_fast over UP and DN held in every band,
       from the lock bias and from the end of the pump's range, at tt, ss
       and ff, 16 everywhere in the run of .ci/run at commit 2f95175, where the loop also settled from a
       240 ps step at tt and ss. Transistor pull-in runs from 10 % slow and
       fast at tt and ss (make pullin, not yet locked when stopped).
   * - R-2
     - At ss, -40 C and 0.665 V the ring does not run at the top of its
       window, and the bench loses every figure of that corner.
     - medium
     - The window's top is lowered by 3 ns runs of band 7 until the ring
       runs at 1 GHz or more with 150 mV of swing (failure note 5.13). At
       the cold slow crossing the top falls from 0.460 to 0.395 V, and at
       the corners and the other crossings the DC top stands.
     - make crossings at commit 0b923cd: the ring bench at ss cold passed
       its band sweep (fmin 0.987, fmax 6.256 GHz, window top 0.405 V), but
       its DN-held runs from the top of the pump's range read as stopped,
       so divider_fastest read 0 there (failure note 5.17). Run again with
       held runs timed by their own ring's period (run_bench at 1d2deea),
       every held run counts 16 and divider_fastest reads 16. Rerun until
       steady, band 7 at the window's top of 0.405 V settles at 0.661 GHz,
       so the 3 ns window-top search keeps too high a top there (failure
       note 5.19, pending). The tuning tests keep the cold case.
   * - R-3
     - Each ring output carries its wire load twice, in delay_cell and in
       ring.sp.
     - low
     - The copies in ring.sp are removed, so each ring output carries one
       0.15 fF wire load, in delay_cell.
     - Ring bench in the CI rehearsal of commit 6022449 and spacing bench
       through signoff sim at commit 5fc6dd6. The ring bench at wire 2 at
       tt, ss and ff (make wire2 at 0b923cd and b7d4ac3) meets every ring
       row, and spacing, model and loop at wire 2 (make wire2 at ba2e523
       and 6306828, the model at ff by run_bench at aa16c4e after the
       start-up deck's repair in failure note 5.18) meet every row they
       give; scripts/wire_table.py tables them against the CI run of
       commit 14efdd2.
   * - R-4
     - With the measured gains at tt the loop was 15 to 18 MHz wide, over
       the 16 MHz row, and its damping fell near 0.66 at ff.
     - high
     - Re-centred on the per-cycle model over every band that can lock:
       C1 15 pF, C2 0.65 pF, pump_p 12 fins (failure note 2.3).
     - Model bench rows bandwidth_low, bandwidth_high and damping at tt, ss
       and ff, met in the run of .ci/run at commit 2f95175.
   * - R-5
     - The preset tap at 0.63 vdd sat 75 % up the tt window and 81 % at ff,
       so the search locked near the window's top while the loop bench
       signed off a point near its middle.
     - medium
     - The tap is a weak-inversion pmos_slvt drop from vdd, stretched by
       1.3 through a resistor ratio, over a diode sink (failure notes 2.4
       and 2.7), since the window's middle follows the ring load's drop
       with temperature. The loop bench locks in the band whose frequency
       at the preset lies nearest 4.0 GHz, as the search would.
     - Model bench preset figures in the CI rehearsal of commit 6022449;
       preset bench at the four crossings (make crossings).
   * - R-6
     - C1 and C2 returned to vss while the ring follows vdd minus vctrl, so
       20 mV of ripple at 25 MHz gave about 1.2 ns of TIE.
     - medium
     - C1 and C2 return to vdd.
     - Ripple bench at tt (run_bench ripple tt at 828f38d): vctrl follows
       vdd and the TIE is 24.90 ps, so the return is right but the stretch
       row's 8 ps is not met (failure note 4.30).
   * - R-7
     - Ring points ran 1.4 to 2 ns from a 300 mV start and took the swing
       from the first excursion, so a dying ring passed.
     - medium
     - Each point takes frequency and swing from its last nanosecond and
       must keep 150 mV of differential swing on its last cycle.
     - Ring bench rows ring_low, ring_high and band_overlap, met in
       the run of .ci/run at commit 2f95175.
   * - R-8
     - At ff with 125 C and 0.665 V band 7 no longer reaches 3.2 GHz inside
       its window.
     - medium
     - The band units are half as heavy again against the scaled ring (18,
       36 and 72 fF), with the switches scaled with the ring only (failure
       note 1.12).
     - make crossings at commit 0b923cd: at ff, 125 C, 0.665 V the whole
       ring bench reads fmin 3.001 GHz (band 7 at the window's top), and
       every held run counts 16.

4 Findings on the changed plan
------------------------------

The plan as changed by the repairs above (one-shot on pump_p, filter on
vdd, diode preset, C1 11 pF, C2 0.65 pF, pump_p 13 fins, the logic as
built) was given with the specification to a reader who had no part in it.
Its five findings are below, with the answer taken.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The jitter estimate of 9.4 ps at tt misses the 4 ps row, and even
       with a noiseless bias the ring and pumps give 5.3 ps. Power is about
       1 mW against the 20 mW budget, so the ring, bias and pumps can be
       scaled up several times.
     - high
     - Design attempts on the replica amplifier, the pump_i current and the
       ring current are recorded in the failure notes. The row stays open
       on the pending list with its best figure.
     - Model bench row jitter at tt.
   * - DR-14
     - The proportional path is linear only up to the one-shot's pulse less
       the reset pulse (about 290 ps at tt, near 100 ps at ff), so the
       250 ps phase step at ff and acquisition after the search run on a
       clipped proportional path.
     - high
     - The model bench measures the one-shot's pulse with UP and DN held
       (346.8 ps at tt, model bench at commit 31afc60) and the per-cycle
       model clips the proportional pump's on-time there. The clip leaves
       the figures in lock unchanged and moves the response to steps of
       500 ps and more. The step at ff belongs to the corner work.
     - Loop bench row model_agreement (pending at ff).
   * - DR-15
     - At ff the continuous damping of 0.80 leaves little room for the
       sampling lag and the C2 pole, which could take the equivalent
       damping near 0.6.
     - medium
     - C1 was raised from 11 to 15 pF and pump_p cut to 12 fins, which the
       per-cycle model puts at 0.80 or more at ff over every lockable band.
     - Model bench row damping at ff.
   * - DR-16
     - With TIMEOUT at 24 windows a lock that needs the retry comes after
       11.9 us, past the 10 us row, and band_fail after 17 us.
     - medium
     - TIMEOUT resets to 8 windows; the retried lock is declared 8.5 us
       after reset release plus its pull-in, and band_fail comes at 9.6 us.
       The largest LOCKCFG needs TIMEOUT raised with it.
     - Logic bench cases no_band_locks and largest_lockcfg.
   * - DR-17
     - The kick on vbp (14 to 16 mV) sits at the 15 mV tolerance of the
       load at ss, and the DN-held ring at ss keeps only 147 mV of swing.
     - medium
     - The ring bench's held runs at every corner and band show the
       converter still reads the ring and the divider gives 16. The
       crossings add ss cold and ff hot.
     - Ring bench figure div_ratio_fast at the four crossings (make
       crossings at commit 0b923cd). The DN-held rings from the top of the
       range keep 133 to 143 mV of swing at ss rc and ff hot and count 16.
       At ss cold the two from the top of the range run at 0.254 and
       0.105 GHz with 189 and 192 mV of swing and count 16 (run_bench at
       1d2deea, failure note 5.17).

5 Findings of the corner work
-----------------------------

The loop was taken to every corner, the phase spacing was measured with
mismatch and the blocks were run at the crossings of the specification's
ranges. The cases below came up on the way, each with its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-9
     - With delay cells of 8-fin pairs and 16-fin tails and loads, one seed
       at ss gave 5.5 ps of phase spacing error, from the pair and load
       offsets of the delay cells alone.
     - high
     - The pair was made 24 times larger and the tail, loads, fixed load
       and band bank 12 times or more, which keeps the replica's current
       per fin (failure note 1.11).
     - Spacing bench row phase_spacing at ss, 1.19 ps over 30 seeds, each
       retuned to 4.0 GHz (bench run outside signoff at commit cf70766).
   * - R-10
     - The scaled ring's gates hold vbp up for up to 0.9 ns after a uic
       start, so the model bench's short ring runs found no ring, and once
       they ran the least damping at ff read 0.68.
     - high
     - The model bench counts its ring runs from 2 ns on, and pump_p went
       from 13 to 14 fins (failure note 1.13).
     - Model bench rows bandwidth_low, bandwidth_high and damping in the
       CI rehearsal of commit 6022449.
   * - R-11
     - pump_i's mirror, of other device types and lengths than the
       replica, sat 15 mV above vctrl at ss and 10 mV below at ff, so its
       idle current set a static phase error of +17 and -14 ps.
     - high
     - Every pump tail and mirror device is a four-high stack of the
       replica's own units (failure note 2.6).
     - Pump bench offsets of -0.28, 0.43 and -0.08 ps at tt, ss and ff;
       loop bench row static_phase.
   * - R-12
     - At ff the unloaded converter and phase-buffer outputs and the
       one-shot's late nodes swing 0.5 V within a 5 ps step with about
       0.1 fC, below the step control's charge tolerance, and the loop
       run stopped 33 ps after its start.
     - medium
     - A stalled session is rerun at a 3 ps maximum step (failure note
       4.15).
     - Loop bench at ff in the CI rehearsal of commit 6022449.
   * - R-13
     - A behavioural divider of fast latches put the feedback edges on the
       5 ps step grid, and a behavioural ring fitted to a curve, or a
       transistor run started at the ring points' lock vctrl, started off
       frequency, which swamped the settle band and the sign of the
       correction.
     - medium
     - The settling run divides the ring's phase and runs the ring at
       4.0 GHz at the bench's lock vctrl; the short run starts where a free
       run and K_v put the ring at 4.0 GHz (failure notes 4.16 to 4.18).
     - Loop bench rows lock, ratio and static_phase at tt, ss and ff.
   * - R-14
     - A spur read on cycles that had not settled depended on the sign of
       the phase step (-60.2 against -51.8 dBc at tt).
     - medium
     - The error a cycle is fitted as a constant and the loop's own
       decaying tail. The static error, the settle time and the spur are
       taken against the constant, the spur with 1 ps of spread on it, and
       the settling run stops on the fitted tail. The two signs agree
       within 1.7 dB and 0.94 ps at tt, ss and ff (failure note 4.23).
     - tests/cases/loop_tail_two_signs.csv and loop_spur_tail.csv;
       settling runs of both signs at tt, ss and ff with the tail fit
       (run_bench at 2e7ee1a and 21f4ec5); the slow tail at ss stands on
       the pending list.
   * - R-15
     - At ss, -40 C and 0.665 V the window lies about 65 mV lower than at
       ss, and band 4 meets 4.0 GHz 4 mV above the window's bottom, where
       pump_i gives 6.9 uA, which puts the loop at 22.2 MHz against the
       16 MHz row.
     - high
     - None yet. On the scaled ring the cold window lies at 0.305 to
       0.405 V and the same bench reads 15.96 MHz, inside the row by only
       0.04 MHz, so the pump current's growth toward the window's bottom
       (failure note 2.3) still needs a repair (failure note 5.15).
     - Model bench at ss cold (make crossings at commits a170f1d and
       6022449); the margin stands on the pending list.
   * - R-16
     - The damping spreads from 1.9 at ss to 0.73 at ff, mostly from
       g_mB (about 0.34 against 0.87 mS), which leaves a slow tail at ss.
     - medium
     - None yet; a replica buffer whose output conductance tracks the
       corners would narrow it. Taken against the fitted final error, the
       slow pole of 300 to 380 ns puts the lock time at ss at 342 and
       358 ns for the two step signs against the 400 ns row, and the
       settling run ends at 482 ns with 3.5 ps of tail left (failure note
       4.23).
     - Model bench row damping at tt, ss and ff; settling runs of both
       signs at ss (run_bench at 2e7ee1a); pending entry loop_tail_ss.
   * - R-17
     - The model comparison takes the ten-cycle transistor run less the
       settling run's final error. At ss that error lies behind the slow
       pole of 76 cycles, so the row depends on a final that the short run
       never shows, and it reads 28.09 % against 20 % with the fitted
       constant where the moving mean had given 11.62 %.
     - medium
     - The comparison now needs no final: three short runs from one
       locked state, as in R-23 (failure notes 4.24 and 4.28).
     - Loop bench row model_agreement, 3.97 % at ss in the clean-clone CI
       run of 3c7709f (28.09 % in that of 673452d).

6 Findings on the loop at every corner
--------------------------------------

The loop at every corner was read again as at a design review, from its
cells, configuration, pending list and README against the clean-clone CI
run of e4c0b1e, with runs on copies of f0cbf03. The findings below are
numbered on from the plan's own review. Those on sign-off time, set-up,
the co-simulation and the model comparison are covered by the present
benches. The others stay open on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-18
     - The jitter estimate at tt is 7.66 ps against 4 ps, of which the
       replica bias gives 7.24 ps. The replica half-cell and vbp buffer
       carry about a twenty-fourth of a stage's tail current since the
       ring was scaled for mismatch.
     - high
     - The replica half-cell and the vbp buffer are copies of the delay
       cell at 96 and 32 fins, the amplifier has 24 times its fins and
       current with an lvt pair at 120 nm, and pump_p and C2 grow four
       times with g_mB (failure notes 1.14 to 1.16).
     - Model bench row jitter at tt in the clean-clone CI runs of 3c221e3
       and 969511a: 3.063 ps, of which the bias gives 2.064 ps (7.69 and 7.27 ps in the
       run of 3c7709f). make bias_checks on the cells of 883a3d5: every
       band's lock point within 2.6 mV of vctrl, at least 75 degrees of
       bias-loop margin and a worst supply response at 25 MHz 42 to 58 %
       below that of the former cell at tt, ss and ff.
   * - R-19
     - Damping spreads from 0.73 (ff, band 7) to 1.91 (ss) and bandwidth
       from 8.6 to 13.7 MHz, because the band bank adds ring load without
       holding I_cp1 K_v, and g_mB does not follow the tail current at
       0.7 V.
     - medium
     - None yet. I_cp1 K_v is to be held over the bands, checked on the
       per-cycle model in every band and corner first.
     - Model bench rows damping, bandwidth_low and bandwidth_high; pending
       entries crossing_bw and loop_tail_ss.
   * - R-20
     - A clean-clone CI run took 86 to 101 minutes against a landing limit
       of 120, before the flow, lanes and ripple benches. The uic start
       kicked vbp and vbn by tens of millivolts and forced drift reruns
       and long waits, the held runs sat in the ring bench that a fault
       reruns at three corners, and three copies of the job runner had
       grown apart.
     - high
     - Rings start clamped at a full-swing pattern and are released by
       alter and resume in the same session (failure notes 4.25, 4.26,
       5.22, 5.24, 5.27, 5.32). The held runs form the held bench. The
       ring bench runs the window ends of every band in CI and the whole
       curve under make plots. One job runner serves the ring, held, loop
       and spacing benches.
     - README section 4, CPU by bench, step and corner from the
       clean-clone CI run of 969511a, which took 2717 s with the flow,
       lanes and ripple benches (1886 s without them at 3c7709f).
   * - R-21
     - On a clean clone, make check stopped with "No module named pytest",
       because only .ci/run built the venv.
     - medium
     - make venv builds build/venv from the pinned requirements.txt, and
       make check, make signoff and every bench target depend on it;
       .ci/run calls the same targets.
     - make check on a fresh clone with an empty HOME (commit e5c1232)
       and the clean-clone CI run of 3c7709f, whose HOME was empty.
   * - R-22
     - make cosim stopped with "Timestep too small" at 3.57 us, before
       lock, on 4 GHz ring edges and kit flip-flops.
     - medium
     - The co-simulation runs on a reference-rate loop, the oscillator a
       phase integrator whose output is the divided clock (failure note
       7.7).
     - make cosim in the clean-clone CI run of 3c7709f: 4.554 us in
       band 2 against the plant's 4.548 us. The locked row
       lock_time_cosim now holds cosim.lock_us in every sign-off run.
   * - R-23
     - model_agreement went from 11.62 % to 28.09 % at ss once the
       transistor run's final error came from the settling run, whose
       ring is behavioural and whose slow pole the ten-cycle run never
       reaches.
     - high
     - Three short runs from one locked state, with a step of each sign
       and none; each signed run less the run without is compared with
       the model, and the worse sign is the figure (failure note 4.28).
     - Loop bench row model_agreement at tt, ss and ff in the clean-clone
       CI run of 3c7709f: 3.78, 3.97 and 3.22 %, and 2.07, 2.77 and
       2.62 % in that of 969511a.
   * - R-24
     - rshunt of 1 nS on every node of the loop deck draws about 0.4 nA
       from vctrl and is not stated beside the static phase error.
     - low
     - Its share is logged beside spe_ps: 0.56, 0.92 and 0.46 ps further
       negative at tt, ss and ff in the clean-clone CI run of 3c221e3
       (0.55, 0.91 and 0.45 ps at 7dec780 and f299628).
     - Loop bench log, static_phase.
   * - R-25
     - A loss of lock that the band cannot win back leaves the loop closed
       and unlocked for good, and a slip every 16 reference cycles that
       the loop wins back makes locked rise and fall while lost_lock
       stays set.
     - medium
     - Lock is declared only over windows with no slip, read from the
       feedback counter that moves on the falling edge of fb_clk, away from
       the aligned edges; a loss that lasts TIMEOUT windows, restarted by
       each slip won back, starts the search again and band_fail follows a
       failed search (failure notes 6.4 to 6.8).
     - Logic bench cases lasting_loss, slip_every_16 and jittered_lock
       (make logic at 0dd5bde, 0 failures, where the pll_ctrl of f0cbf03
       fails 8 checks).
   * - R-26
     - Beyond the one-shot's limit (314 ps at tt, 165 ps at ff) the loop
       loses its damping: the whole transistor loop at tt overshoots a
       -300 ps step by 44 % and settles in 410 ns.
     - medium
     - None yet. A repair is to be chosen on the per-cycle model, which
       carries the clip, and confirmed on transistors.
     - Pending entries pullin_runs and large_step.
   * - R-27
     - The 2-fin pairs and mirrors of phase_buffer put about 3.7 ps one
       sigma on each phase, and lane 3 reads 28.60 ps at ss over the 30
       seeds against the 3 ps of the stretch row lane_spacing.
     - medium
     - None kept. Buffers AC-coupled into self-biased inverters reached
       0.23 ps one sigma in a standalone deck and 0.57 to 1.29 ps at lane 3
       on three ss seeds, but the lanes run at ss did not finish and the
       other benches were not run on them (failure note 9.8).
     - Lanes bench at ss and tt, ring bench at tt, ss and ff; pending
       entry lane_spacing.

7 Findings on the control logic
-------------------------------

The control logic, its logic bench and its plant were read again as at a
design review at commit f256a06. The findings below are numbered on from
those of section 6. The runs named before the repairs use the pll_ctrl of
d1e1973, which is that of f256a06.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-28
     - Recovery after a lasting loss ends in band_fail (STATUS 0x0d) at the
       reset registers, because the code that the new search keeps locks
       near the floor of vctrl and its pull-in outlasts the windows left
       before the retry. slow_ring_at_limit passed only with TIMEOUT 24,
       and a reset value of 24 would put a lock that needs the retry at
       about 11.6 us.
     - high
     - The timeout of a close restarts at every window whose count lies
       nearer 64 than the search's count and every window before it, and
       every recovery case runs at the reset registers (failure note 6.9).
     - Logic bench cases relock_near_floor and slow_ring_at_limit (make
       logic at 759f4af: 3 failed checks on the pll_ctrl of d1e1973, none
       after the repair); lock from reset unchanged at 4.548, 4.804 and
       5.316 us at tt, ss and ff.
   * - R-29
     - band_override is read when the start-up wait ends and band_value at
       the start, so a CTRL write during the wait skips the search and
       closes on a stale code, or searches from a leftover code with the
       retry disarmed.
     - medium
     - Both fields are read on the cycle at which the sequence starts
       (failure note 6.10).
     - Logic bench case override_written_in_wait (5 failed checks on the
       pll_ctrl of d1e1973, none at 759f4af).
   * - R-30
     - With the ring stopped through a new search and back 3 us later,
       every trial counts 0, the search keeps a code of its own making and
       the loop locks there.
     - medium
     - A search window without a feedback edge steers nothing: the bias is
       powered down for 16 cycles and the sequence starts again, and the
       third silent window sets band_fail (failure note 6.11). The
       power-down has run on the plant only, not on the transistor start-up
       circuit.
     - Logic bench cases dead_ring_search and dead_ring_fail (3 and 5 failed
       checks on the pll_ctrl of d1e1973, none at 759f4af).
   * - R-31
     - The plants of the logic bench put band 0 at the floor of vctrl at
       26.1, 14.15 and 49.55 GHz at tt, ss and ff, faster than any ring that
       the held bench runs, so the range-end sequences were tested against
       a ring that does not exist.
     - medium
     - make plant writes each plant from the model bench's PARAMS.json and
       the held bench's range ends of one corner and commit, each band
       clamped at the held range ends, with a digest of the cells; make
       check fails once the cells change (failure note 6.12).
     - make plant at tt, ss and ff on the cells of d1e1973 (band 0 at
       12.90, 8.24 and 20.81 GHz) and make logic at 759f4af on those
       plants: every case passes except slip_every_16 (failure note 6.13),
       so the bench stays on the former plants (pending entry logic_plant).

8 Findings on the crossings, documents and lock
-----------------------------------------------

The findings below come from the same review of f256a06 and are numbered
on from section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-32
     - The model bench at ss, 0.665 V, -40 C and passives 1.2 reads
       bw_max_mhz 17.53 against the 16 MHz of bandwidth_high on the present
       cells, where the crossings table gives 15.96 from earlier cells, and
       the C2 pole lies at 5.4 times the bandwidth at ss where the plan asks
       for 6.
     - high
     - None yet. make crossings on the cells of 969511a confirms 17.53 MHz
       at ss_cold and finds the held count of 0 at ss_rc in band 7 at the
       top of the pump's range; the pole rule is still to be met or its
       cost in damping given from the model.
     - make crossings on the cells of 969511a (datasheet section 12);
       pending entries crossing_bw, crossing_held and window_top_cold.
   * - R-33
     - The power by block, the phase noise and lock plots and a table of
       the datasheet came from older cells, and the phase buffers' and lane
       drivers' own jitter is in no estimate.
     - low
     - The results tables, the tuning curves, the lock transient and the
       phase noise are drawn from the clean-clone CI run of 969511a, and
       the tuning curves and the power by block from make ring_curve and
       make power_split at the same commit. The buffers' jitter is still to
       be estimated.
     - Datasheet sections 4.1, 4.2, 5, 6.1 and 6.2; pending entry
       buffer_jitter.
   * - R-34
     - The pending entry cosim_run gave a tool reason for a bench that no
       locked row named, and the ripple bench started 16 minutes into the
       spec group because its only row stood last.
     - low
     - The lock gained lock_time_cosim and lists the stretch rows first;
       cosim_run and make cosim left the pending list and .ci/run.
     - lock_time_cosim 4.554 us in the clean-clone CI run of 969511a,
       whose ripple bench started with the spec group.
