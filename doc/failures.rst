.. ---------------------------------------------------------------------------
.. failures.rst  design failures met while building the PLL
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry is a block or bench that did not work when first run, with the
cause found and the fix made. The run that showed it is named.

1 Oscillator and bias
---------------------

1.1 Ring transient stalls at its first picoseconds
   Exploratory four-stage ring decks stopped with "Timestep too small"
   between 10 and 40 ps while ngspice still exited with code 0. Plain
   trapezoidal integration rings on the lightly loaded fast nodes of the
   BSIM-CMG ring. The ring bench now runs trap with xmu=0.4 and a 2 ps
   maximum step, and every run is held to its stop time by the bench.
   Shown by the first tt ring decks.

1.2 No DC operating point for the ring with its bias
   An operating point of ring, replica bias and loads failed under both
   gmin and source stepping, because the ring has no stable DC point and
   the replica loop has high gain. The bench solves the bias alone by a DC
   sweep, which converges from point to point, and starts each transient
   with uic from those bias nodes and a fixed ring pattern.

1.3 Replica held vctrl over only 85 mV
   The replica output stayed within 10 mV of vctrl only from 0.39 to
   0.475 V at tt. The five-transistor amplifier balanced at the vbn of
   0.45 V, off the middle of the window, and with a gain near 9 its
   systematic error grew quickly below that. Widening the amplifier's
   mirror from 2 to 6 fins moved the balance point to the middle, and the
   window became 0.335 to 0.47 V.

1.4 Ring far too fast, then too slow at ss
   The first sizing ran at 13 GHz in band 0, since device capacitance is
   only about 3 fF a node. With a 7 fF fixed load band 0 reached only
   4.56 GHz at ss, below 4.8 GHz. A 5 fF fixed load with band units of 1, 2
   and 4 fF met both ends at tt, ss and ff.

1.5 Ring stops with UP held
   With band 0, UP held and pump_p connected, pump_i pulls vctrl to about
   0 V, vbn rises to the supply, and pump_p (16 fins) pulls vbp 60 to
   140 mV below the replica buffer's value. The loads' biased PMOS go deep
   into triode, the stage gain falls below one and the ring stops, so the
   divider gives no edges. The ring stops even at the lock bias at tt,
   where the held offset is about 64 mV, while the symmetric load tolerates
   about 45 mV there and about 15 mV at ss with vbn near 0.6 V. The held
   offset is pump_p's current over g_mB. A comparator clamp on vbp against
   an unloaded copy of the buffer held vbp within 25 mV and divided by 16 at
   tt and ff, but not at ss, and it moved the ss window's low end by 30 mV,
   so it was not kept. The one-shot of 1.8 repairs it, after the route of
   1.9 and 1.10 was dropped.

1.6 Ring bench lost every figure when the ring stopped
   The divide-ratio step raised an error on a stopped divider, so the bench
   exited non-zero and the band figures of that corner were lost with it.
   A stopped ring at the fastest condition is a design finding, so the bench
   now prints div_ratio_fast = 0 with the ring's swing and frequency there,
   and still fails on a short record or a missing file.

1.7 One-sided K_p was 11 to 35 % off
   K_p taken from one forced vbp point against the replica-biased middle
   run differed from the two-sided figure by up to 35 % at ff, because the
   forced ring is not at the same operating point as the replica-biased
   one. K_p keeps two forced points at vbp plus and minus 10 mV with vbn
   held, taken in one transient that holds two copies of the loaded ring.

1.8 A one-shot on pump_p keeps the ring running with a held request
   Failure 1.5 is repaired by a one-shot (cell one_shot) on each request
   into pump_p, while pump_i still takes the whole request. A held UP or DN
   now gives one kick on vbp, which decays back to the buffer's output
   within C2/g_mB. The one-shot's delay is an inverter starved by one pump
   tail fin into 0.9 fF, so the pulse lasts 384, 593 and 193 ps at the lock
   bias of tt, ss and ff and the charge of one kick changes little over
   corners, as the pump current and the pulse length follow the same
   device. The detector's pulses in lock (about 100 ps) pass whole. Decks
   of the loaded ring, replica bias and pump_filter (pump_p at 13 fins, C2
   at 0.65 pF) with the request held from 2 ns showed the following. From
   the lock bias of the lock band (tt band 3, ss band 0, ff band 7) the UP
   kick is 15, 14 and 15 mV at tt, ss and ff, the DN kick 15, 14 and 16 mV,
   the ss swing dips from 381 to 358 mV and recovers, and every feedback
   period holds 16 ring cycles. From the ends of the pump's range the
   replica amplifier is saturated (vbn 0.27 to 0.66 V, vbp 0.30 to 0.51 V
   over all corners), so the ring's extremes are set by the bias and no
   clamp on vctrl is needed. With vctrl at 0 V and UP held in band 0 the
   ring runs at 9.7, 6.4 and 14.9 GHz at tt, ss and ff and divides by 16.
   With vctrl at vdd and DN held it runs at ss at 1.83 GHz in band 0 and
   0.96 GHz in band 7 with a 147 mV swing, and at ff at 0.79 GHz in band 7
   with 224 mV, and divides by 16. The first try used pump_p at 16 fins and
   C2 at 0.7 pF, with kicks of 20 and 18 mV at tt and ss, and was kept in
   its form when the loop was re-centred.

1.9 Ring bias referenced to vbp ran away with UP held
   A scratch bias had its replica amplifier referenced to vbp and a follower
   from vctrl onto vbp. It was run in band 0 at tt from the lock bias of
   0.406 V with UP held and both pumps connected. vbn now follows the step
   on vbp, and the pumps take their current from vbn, so the step raised
   the very current that made it. With pump_p at 16 fins, vbp fell 340 mV
   within 3 ns and the ring stopped. At 4 fins the offset crept from 30 to
   134 mV in 11 ns, until vbn reached the amplifier's top. A second
   amplifier and replica referenced to vctrl were then added to bias the
   pumps, and with them the held offset settled at 25 mV at tt and ss.

1.10 vctrl follower stops the ring at the ends of the pump's range
   The bias of 1.9, with the pumps on their own bias, was run with UP held
   from the pump's floor (vctrl 0 V) in band 0 at tt, ss and ff, and with
   DN held from the top (vctrl at the supply) in band 7 at ss. The ring
   stopped in every one of these runs. The follower carries vbp wherever
   vctrl goes, while the half-replica buffer that it replaced held vbp at
   the level a saturated vbn supports. Even from the low end of the tt
   window (0.335 V) the ring stopped within 5 ns, because the pump current
   there is three times its value at lock. The route was dropped, because
   it needs a clamp at both ends of the window that holds the load within
   15 mV at ss, the clamp that 1.5 could not build.

1.11 Phase spacing of 5.5 ps from the delay cells' own mismatch
   The first spacing bench run at ss (commit 128931d, seeds 1 and 2) and
   its decks rerun for seeds 1 to 4 with the mismatch of one group of
   devices kept and the rest set to zero used the cells of 1.4: pair
   8 fins, tail and loads 16 fins, 5 fF fixed load.
   Seed 1 read 5.47 ps against the specification's 3 ps, and 0.18 ps
   without mismatch. With mismatch in the band loads, phase buffers,
   converters and divider alone the figure stayed at 0.13 to 0.15 ps. The
   replica bias and start-up moved the ring's period by up to 12 % (220.8 ps
   for seed 2), which the loop tunes out, but not its spacing. Within the
   delay cells the input pair gave 1.9 to 5.1 ps, the loads 1.4 to 2.5 ps
   and the tail 0.19 to 0.29 ps, since a tail offset moves every edge of a
   stage alike while a pair or load offset moves its rising and falling
   crossings apart. The pair was made 24 times larger and the tail and
   loads 12 times, which keeps the replica's current per fin in the tail
   and loads. The band bank was scaled with them, and the fixed load re-set
   from 60 fF, which ran band 0 at 4.77 GHz in the middle of the ss window,
   to 76 fF, which gives 3.95 GHz there. The spacing bench then read
   1.19 ps at ss over 30 seeds (commit 29eb2fb).

1.12 Band 7 above 3.2 GHz at ff, 125 C and 0.665 V
   At that crossing of the specification's ranges the ring bench read its
   slowest point at 3.48 GHz, band 7 at the top of its window, on the cells
   of 1.4 (design review, finding R-8). The bank's total was raised by half
   against the ring's own capacitance (units of 18, 36 and 72 fF on the
   scaled ring of 1.11 instead of 12, 24 and 48 fF). The switches were
   scaled 12 times with the rest of the ring and not with the units, so
   band 0 keeps the share of off-switch capacitance it had. Ring points
   at the crossing (header of ff with .temp 125 and vdd 0.665) give band 7
   2.99 GHz and band 6 3.24 GHz at the window's top (0.450 V), while band 0
   at ss still reaches 5.18 GHz at the window's bottom (0.370 V).

1.13 Model bench lost its ring runs on the scaled ring
   The model bench on the cells of 1.11 (commit d4a9294) stopped in its
   gain runs at every corner: at ff in band 3 with "the low copy does not
   run (4 cycles, swing 0.145 V)", at ss in band 1 and at tt in band 0. The
   cells before 1.11 passed the same bench at ff on this machine (least
   damping 0.739). Its window-top points read the ring with a swing of 12
   to 80 mV where the ring bench, running 3 ns, finds it running normally.
   Its ring decks carry no C2 and run 1 to 2 ns from a uic start. In the
   first time step vbp jumps to about 1.1 V, and the ring's swing falls to
   a few millivolts for 0.6 to 0.9 ns before it recovers (gain deck of band
   3, rerun to 4 ns). The ring's load gates now put about 0.1 pF on vbp,
   ten times the load of the first cells, and near the window's top the
   replica buffer pulls vbp back with a small current, so the recovery
   takes ten times as long. With C2 in place (ring, spacing and loop decks)
   or with runs of 3 ns the ring runs normally. A settling time of 1.0 ns
   instead of 0.3 ns in the model bench was tried on a scratch copy and
   still failed at band 1 near the window's top. With 2.0 ns, on a scratch
   copy of commit ce84d9b, the bench ran through at ss (10.6 to 11.1 MHz,
   least damping 1.70, 758 CPU s) and at ff (8.7 to 12.7 MHz, 807 CPU s),
   but the least damping at ff fell to 0.68 against the specification's
   0.7, from 0.74 on the first cells. The vbp node measures 0.64 pF at ff
   instead of 0.53 pF, since the ring's gates add to C2. With C2 at 0.55 pF
   as well (vbp node 0.56 pF at ff) the least damping stayed at 0.68, so
   the drop follows the ring's gains at ff rather than the vbp load. The
   model bench now counts its ring runs from 2 ns on, and pump_p went from
   13 to 14 fins with the pump stacks of 2.6: on the merged cells with the
   preset of 2.4 the least damping at ff read 0.678 with 13 fins and 0.729
   with 14 (model bench at ff, 2026-12-21, before the preset of 2.7 was
   merged; the preset does not enter the damping).

1.14 Bias noise was white noise of the amplifier and the replica
   On the cells of 0e1c739 the jitter_bias deck's .noise (model bench at
   tt in the signoff run of 0e1c739), split by device, gives the bias share
   of 7.27 ps (52.8 ps^2) as 96 % white noise: the amplifier 34.6 ps^2, the
   replica half-cell 16.4 ps^2 and the vbp buffer 1.8 ps^2. The correlation
   of vbn and vbp adds 21.6 ps^2, because vbn drives the buffer's tail. A
   wider amplifier at its old current left the replica's share and the
   mirror's noise in place. The replica and buffer are now copies of the
   delay cell at 96 and 32 fins and the amplifier 24 times its fins and
   current, which gives 2.06 ps (run_bench model tt at 883a3d5).

1.15 Replica output 8 mV under vctrl at the window top
   With the amplifier's pair in slvt the replica output lay 8.3 mV under
   vctrl at tt and vctrl 0.475 V, because Nm2 left saturation where vbn is
   lowest (0.305 V against a source at 0.214 V). An lvt pair gives -4.4 to
   +2.2 mV at tt and -3.8 to +2.3 mV at ff across the window. At ss the
   window's top rose from 0.455 to 0.475 V, where the output still lies
   8.3 mV under vctrl, inside the window's own 10 mV, while every band's
   lock point lies within 2.6 mV (make bias_checks on the cells of
   883a3d5).

1.16 pump_p at 52 fins left the least damping at ff at 0.707
   The scaled bias raised K_p/K_v by about 7 % at tt, so pump_p was first
   cut to 52 fins. The model bench at ff then read a least damping of
   0.7065 and a least bandwidth of 8.29 MHz, against 0.7599 and 8.66 MHz at
   56 fins (run_bench model ss and ff on the cells of 32460d1 with pump_p
   at 52 fins). pump_p stays at 56 fins, four times its former 14 with
   g_mB and C2.

1.17 Replica bias off vctrl at the window ends
   On the cells of f0a4010 the replica output lay 9.90 mV below vctrl at
   the window top at tt, 9.66 mV above it at the window bottom at ss and
   8.85 mV below at the top at ff, and up to 7.28 mV off at a band's lock
   point (tt, band 7). The bias loop's gain at 1 kHz was only 5.2 to 44,
   so the replica's systematic error was not held down (make bias_checks
   at b74576c). The scaled replica bias holds every lock point within
   2.6 mV (make bias_checks on the cells of 883a3d5).

1.18 Supply response from separate differences
   The first form of the bias bench took the supply response from three
   separate pairs of rings in vdd, vbn and vbp. In band 1 at ss it read
   0.380 MHz/mV from 1.5 ns runs and 0.646 MHz/mV from 2 ns runs, because
   the vdd and vbp terms nearly cancel and each pair's settling error of
   about 1 % adds up. The in-phase part now comes from one pair stepped
   along vdd with vbn and vbp moved by their responses, which reads
   0.591 MHz/mV from 1.5 ns runs (run_bench bias at f081a6d and b74576c).

2 Charge pump and preset
------------------------

2.1 Textbook symmetric-load mirror left UP and DN unequal
   With the mirror input made of a diode beside a PMOS gated from the
   output, UP gave 9.2 uA against 8.5 uA for DN at tt, and their ratio
   swung from 0.8 to 1.3 over 0.1 V of output. While UP empties the mirror,
   the output copy of the gated device still sources about half a tail
   current. The mirror input is now two diode-connected PMOS with a unity
   copy on the output, and UP and DN agree within 2 to 7 % across the
   window at every corner (pump bench, tt, ss and ff).

2.2 Idle balance off by 13 ps
   With the mirror PMOS at l=80n the mirror node sat 12 mV below vctrl,
   which left an idle current of 8 nA and a static offset of 13 ps at tt.
   The mirror PMOS was weaker against the 200 nm tail than the ring load is
   against the ring tail. At l=60n the offset is 2 ps at tt, 11 ps at ss
   and 13 ps at ff (pump bench).

2.3 Loop about 15 MHz wide, then re-centred
   With C1 at 5 pF, C2 at 0.5 pF and pump_p at 16 fins the measured gains
   (K_v 34.4 GHz/V, K_p 13.7 GHz/V, g_mB 0.56 mS and I_cp1 2.83 uA at tt)
   give 13.7 MHz by the continuous formulas, and 16.1 MHz with damping 0.66
   at ff. A first re-centring on the lock bands alone (C1 11 pF, C2 0.65
   pF, pump_p 13 fins, 10.4 MHz and damping 1.19 at tt) left the heaviest
   lockable bands over 16 MHz in the per-cycle model (failure 4.9), because
   pump_i's current grows as the lock point moves down in vctrl. Sizes were
   then taken from python3 model/loop.py figures on the plant files of tt,
   ss and ff with C1, C2 and pump_p replaced and the one-shot's pulse
   lengths of failure 1.8 as kick_limit_s. C1 at 15 pF, C2 at 0.65 pF and
   pump_p at 12 fins give 8.6 to 14.4 MHz at tt, 11.1 to 15.0 MHz at ss and
   8.9 to 12.0 MHz at ff, with least damping 1.17, 2.06 and 0.80. By the
   continuous formulas the lock bands give 9.5 MHz with damping 1.28 at tt,
   9.3 MHz and 2.14 at ss and 10.5 MHz and 0.86 at ff, and the C2 pole sits
   7.3 times above the ss bandwidth. Damping at tt lies above 1.0 so that
   ff keeps 0.8. The same model gave 8.1 to 13.3 MHz and damping 0.73 at ff
   for 15 pF with 11 fins, and 0.68 at ff for 13 pF with 11 fins, so those
   were dropped.

2.4 Preset tap 75 % up the window
   The tap at 0.63 vdd sat 75 % up the tt window and 81 % at ff. The
   middles of the windows from the DC sweep are 0.4075, 0.4125 and 0.420 V
   at tt, ss and ff, nearly constant while vdd moves by 5 %, so no
   resistive divider can be within 10 % of the width at ss as well as at ff.
   A 35 kOhm resistor over a diode-connected NMOS gives 0.413, 0.406 and
   0.417 V, 4.2, -7.4 and -2.2 % of the window width from its middle, with
   a Thevenin resistance of at most 18.5 kOhm at ss including the gate
   (DC runs of the cell at tt, ss and ff).

2.5 Loop filter returned to vss
   C1 and C2 returned to vss while the ring follows vdd minus vctrl, so a
   step on vdd tuned the ring with the full K_v (design review, second
   table). Both capacitors now return to vdd. Decks that start with uic
   must then list the supplies in .ic (failure 4.6).

2.6 Idle current of pump_i set the static phase error at ss and ff
   The loop bench of commit 2f95175 read a static phase error of 32.0 ps at
   ss, and the pump bench of commit c7c5a9c gave an offset of 17.4 ps at ss
   and -13.7 ps at ff for equal UP and DN pulses, of which the idle current
   alone (8.6 nA and -10.6 nA) made about nine tenths. DC runs of the idle
   cell with its output held on vctrl put the mirror node 15 mV above
   vctrl at ss and 9 to 13 mV below at ff at the lock points, while the
   replica's vbp stayed within 3 mV. The mirror's lvt l=60n PMOS and the
   l=200n tail do not track the ring's slvt l=40n loads and l=40n tails
   across corners. Every tail and mirror device is now a stack of four
   copies of the replica's units, which holds the mirror within 1.2 mV of
   vctrl from 0.40 to 0.44 V at every corner. The stacks carry about 0.85
   to 0.9 times the former current, so pump_p went from 12 to 13 fins and
   the one-shot's starved device became the same stack. The pump bench
   gives an offset of -0.28, 0.43 and -0.08 ps at tt, ss and ff.

2.7 Preset above the cold slow window and moved by rfac
   The preset bench (bench/preset.tcl, run through make crossings) put the
   resistor-over-diode tap of failure 2.4 at 0.413 V at ss, -40 C, 0.665 V,
   above the window's top of 0.395 V (118 % of its width), and at 82 % of
   the window at ss with rfac 0.8 and 28 % at ff with rfac 1.2, because the
   resistor sets the diode's current. Measured as vdd less vctrl, the
   window's middle is about 0.32 V at -40 C, 0.29 V at 25 C and 0.25 V at
   125 C at both ss and ff, so it follows the ring load's drop, not a
   voltage above ground. The tap is now an 8-fin pmos_slvt (the ring loads'
   device) in weak inversion from vdd, its drop stretched by 1.3 through a
   resistor ratio, over a diode NMOS sink beside 250 kOhm. It sits at 44,
   51 and 35 % of the window at tt, ss and ff, 66 % at ss cold, 46 % at ff
   hot, and 49 and 35 % with rfac and cfac swapped at ss and ff, with a
   Thevenin resistance of 6.4 to 18.5 kOhm including the gate (preset
   bench at the crossings and model bench at tt, ss and ff, both at commit
   a525048). The spread left is between ss and ff at -40 C. The lower tap
   moves the lock band that the search keeps at tt from 2 to 4.

3 Detector and divider
----------------------

3.1 Reset pulses 130 ps wide
   The first detector cleared the flip-flops through RESETN, which needs a
   NOR, two inverters and a NOR, and gave 130 ps pulses at tt. The
   flip-flops now take D low and clear through SETN, so QN is the
   active-high request and one gate with the enable closes the loop. Two
   kit inverters delay the clear, and the pulses are 97 ps at tt with no
   dead zone (div bench, tt).

3.2 Decks with the kit flip-flop would not start
   A deck holding DFFASRHQNx1 stopped at the initial time point, and a
   larger one crawled for over ten minutes on 7 ns. The cause was the
   default abstol of 1 pA on the flip-flop's parasitic network. The
   configuration sets abstol=1e-10 for every run. At ff the detector decks
   also need a 1 ps step limit, and with the present detector and pumps
   its operating point fails, so the decks start with uic.

3.3 Divider deck had no operating point
   The TSPC state node has no DC path while the clock is low, and the bench
   started both converter inputs at one level, leaving the converter's
   cross pair balanced. The divider decks carry rshunt=1e9, under 1 nA a
   node, and the differential source starts at opposite levels.

4 Loop
------

4.1 Behavioural divider started metastable
   The first behavioural divider gave feedback edges 1 ns apart and the run
   stopped at 7.25 ns. Master and slave opened at the same threshold, and
   the behavioural oscillator's clock starts at half the supply, so both
   latches were open together. Master and slave now open at 35 % and 65 %
   of the supply.

4.2 Reference source impedance stalled the time step
   100 Ohm from the 20 ps pulse into the kit buffer stopped the transient
   at the buffer's input node. The input is a sub-femtofarad parasitic
   network whose time constant behind 100 Ohm is far below the step, and
   trap rang on it. With 1 kOhm the run still stalled now and then, so the
   reference now comes through 50 Ohm into a two-stage buffer built from
   devices on the bench supply.

4.3 Loop operating point failed with the SETN detector
   Once the detector cleared through SETN, the operating point of the loop
   deck failed with NaN on every node, with or without the larger abstol,
   while the detector alone solved. The loop decks now start with uic from
   initial conditions on vctrl, vbp, the bias nodes and the ring, with the
   detector held in reset by en low while it settles.

4.4 Settle time read early on a creeping error
   The first tt closure stopped at 174 ns while the phase error still crept
   by about 0.13 ps a nanosecond, and read a settle time of 117.8 ns. With
   pump_p at 16 fins the loop is overdamped and its slow pole has a time
   constant near 50 ns. The bench now also waits until the mean of the last
   ten errors moves by 1 ps or less against the ten before, and the tt
   figure became 129.8 ns, with the run ending at 270 ns.

4.5 Transistor loop stalls in band 3
   The whole transistor loop stops now and then with "Timestep too small",
   and in band 3 it takes 13 to 18 Newton iterations a point where band 7
   takes about 5. A pull-up on the open band capacitor plates and a 1 MOhm
   plate bias did not cure it, and the cause is open. The bench reruns a
   stalled session at 4.8 and then 4.6 ps maximum step, and rshunt=1e9 is
   set in the loop decks.

4.6 Runs with uic started the loop filter a supply away
   A held run of the ring bench at tt, band 0 with UP held from the lock
   bias, ended with vctrl at 1.107 V, above the supply, once the loop filter
   returned to vdd. With uic every node missing from .ic starts at zero,
   the supply nodes too, so C1 began charged to the whole of vctrl and then
   rose with vdd. Every deck that starts with uic now lists its supply
   nodes at vdd in .ic, in the bench library and in the loop deck writer.

4.7 Loop bench ring points stalled at a 5 ps step
   On the ring point deck shared with the ring bench, the loop bench's
   points at a 5 ps maximum step stopped with "Timestep too small" on the
   replica amplifier node within 0.4 ns at tt, where its former deck with
   rshunt and the idle pumps had run. The loop bench now takes its points
   at the ring bench's 2 ps, and reruns a stalled point at 1.5 ps.

4.8 Random jitter estimate over the limit at tt
   The jitter estimate of scripts/jitter.tcl, run outside any bench at tt
   on the parameter set that the model bench made from the cells of commit
   a9980e7 (lock band 2 at a vctrl of 0.415 V, C1 11 pF, C2 0.66 pF,
   pump_p 13 fins), gives 9.4 ps rms from 10 kHz to 100 MHz against the
   limit of 4 ps. The replica bias alone gives 7.8 ps. Its amplifier puts
   about 12 nV/sqrt(Hz) of white noise on vbn and on vbp, which moves the
   ring as noise on vctrl would, through the whole K_v and with no filter on
   the way. The ring's own noise gives 4.4 ps (free running -75.2 dBc/Hz at
   1 MHz, with q_max of 2.3 fC on each node), pump_i 2.5 ps and pump_p
   1.5 ps. In band the zero-offset pump_i sets the floor, because both of
   its tails feed the output at every instant while its current is only
   2.5 uA. The row is open and stays on the pending list. A quieter replica
   amplifier, more ring current and a larger pump_i current with C1 scaled
   to match would each lower it.

4.9 Heaviest lockable band over 16 MHz in the per-cycle model
   python3 model/loop.py figures on the plant files from the ring bench at
   bd7fa95 (tests/cases/plant_tt.json, ss and ff), and on copies of them
   with the cells of commit 810516e (C1 11 pF, C2 0.65 pF, pump_p 13 fins
   and the one-shot pulses of failure 1.8), gives the bandwidth of every
   band that can lock. The ring, replica bias and pumps did not change
   between the two commits. The integral pump's current follows vbn, which
   rises as the lock point moves down in vctrl, so at tt it is 1.74 uA at
   the lock point of band 0 (0.437 V) and 5.07 uA at that of band 7
   (0.367 V), while K_v falls only from 42 to 29 GHz/V. The bandwidth
   therefore grows from the lightest band to the heaviest, as the
   self-biased loop does when the ring's load grows against a fixed C1.
   With the re-centred cells the per-cycle model gives 9.7 to 16.2 MHz at
   tt, 12.4 to 16.8 MHz at ss and 10.1 to 13.6 MHz at ff, with least
   damping 1.08, 1.91 and 0.74, so band 7 at tt and band 2 at ss pass
   16 MHz. With the cells of bd7fa95 it gave 13.1 to 22.3, 16.0 to 22.0 and
   14.3 to 19.3 MHz, and damping 0.60 at ff. These files hold g_mB at its
   value at the lock point of the ring bench's lock band in every band, and
   g_mB rises as vctrl falls, which narrows the heavy bands. The fault is
   open for the cells of bd7fa95 and stays to be judged for the re-centred
   cells by the model bench, whose parameter set carries g_mB and pump_p
   against vctrl. Switching part of C1 with the band code, so that C1
   follows the ring's load, or centring the loop lower would fit every band
   between 8 and 16 MHz.

4.10 Quieter replica amplifier alone left jitter at 5.9 ps
   The model bench at tt on cells with the replica amplifier scaled 16
   times in fins and its replica half-cell 8 times gave 5.9 ps rms against
   the limit of 4 ps. The bias share fell from 7.8 to 2.7 ps with the
   window, gains and bandwidth unchanged. The ring (4.4 ps, q_max 2.3 fC)
   and pump_i (2.5 ps) alone nearly fill the limit, and what remains of
   the bias comes from its replica and the vbp buffer. These runs were made
   in a worktree off commit 828e1cc, not on the cells of main.

4.11 Ring and bias scaled four times gave 3.7 ps, still over the aim
   On top of 4.10, the delay cells, band loads, fixed loads and the whole
   replica bias were scaled four times, with pump_p at 52 fins and C2 at
   2.6 pF to keep the loop. The model bench at tt gave 3.7 ps rms (ring
   2.2, bias 1.4, pump_i 2.5, pump_p 0.8) with 9.9 to 14.0 MHz and damping
   1.07, about 2.4 mW for ring and bias. pump_i then set the floor, so its
   current was raised next (4.12).

4.12 Combined jitter repair under-damped at ff
   With pump_i at 2 fins and C1 at 20 pF added to 4.11, the model bench
   gave 3.3 ps rms at tt (ring 2.2, bias 1.4, pump_i 1.9, pump_p 0.8) with
   10.1 to 14.2 MHz and damping 1.02. At ff the least damping was 0.65
   (bands 3 to 7 below 0.7). The ring's outside loads did not scale, so it
   runs about 10 % fast and the ff lock points move near the window top,
   where K_v is 54 to 70 GHz/V. The loop model on the measured sets gives
   0.72 at ff within 8 to 16 MHz at every corner with pump_p at 58 fins and
   C2 at 2.0 pF, which would make the vbp kick about 22 mV against the 15 mV
   the load tolerates at ss, so the one-shot needs shortening too. None of
   this is on main: it needs the ring's fixed load re-centred, the ff
   damping repaired and every ring, model and loop bench run again. The
   jitter row stays open with 9.4 ps on the cells of main.

4.13 Transistor loop at tt stalls in every attempt after the repair
   In a CI rehearsal on a clean clone of commit e39e15b the loop bench at tt
   (band 2, C1 15 pF, pump_p 12 fins) stopped with "Timestep too small" at
   55 ns with a 5 ps step, at 72 ns with 4.8 ps and at 262 ns with 4.6 ps,
   each time at node refin, so the bench failed and lock_tt and power went
   unprinted. The same attempts at ss ran through at 5 ps. Short decks of
   the same loop stalled near 11 ns with 5 fF more on refin or with 200 Ohm
   in place of 50 Ohm, at 0.6 ns with xmu=0.4 and within 1 ns with gear, so
   the stiff input node is only where Newton gives up and the cause is
   elsewhere in the loop, most likely the new one-shot's starved node or the
   detector's flip-flops. The cause was found later (4.14).

4.14 The stall came from the output buffers' cross pair
   Copies of the tt loop deck of commit 64be17c, each run to 60 ns with one
   change, located it. The deck as it stands stopped at 17.7 ns with a 5 ps
   step. Raising itl4 to 40 or 100 left the stop where it was, and trtol 3,
   reltol 1e-4, kit parasitic resistors raised to 1 Ohm, refin driven
   without its 50 Ohm, kit flip-flops from the schematic netlist and gear
   all stopped too (gear within 0.4 ns). Removing the equal-strength cross
   pair between mid_a and mid_b of phase_buffer and cml_to_cmos let the
   deck run to 60 ns with trap and with gear, and the states saved just
   before the trap and the gear stops both showed the phase-2 buffers'
   mid nodes crossing. Doubling the drive inverters against the pair only
   moved the stop to 22.9 ns. The node named in the message is merely the
   first in the deck's order, since at a vanishing step the capacitors
   couple every node to the one whose Newton update fails. Both cells now
   drop the pair; the duty cycle of the outputs falls from 50.2 to 47.7 %,
   adjacent phases stay within 31.33 to 31.41 ps and the supply current
   falls by 61 uA (9 ns of the loop deck at tt, 2 ps step). In the CI
   rehearsal of commit 2f95175 the loop bench then ran through at 5 ps at
   tt and ss. At ff it still stopped 33 ps after the start, where a copy of
   the deck ran on at a 2 ps step, so the ff start needs its own repair.

4.15 The ff start stall fell on edges that the step control does not see
   Copies of the ff loop deck of commit c7c5a9c (band 7, vctrl 0.4277 V),
   each run to 60 ps with the ngspice state saved, placed the stop. At a
   5 ps step the run stopped at 32.9 ps on every try, in the step after the
   outputs of the unloaded converter xconv2 and of the phase buffers'
   matching halves (node dum, 0.15 fF) had swung 0.5 V within one step.
   With those nodes loaded by 1 fF the stop moved to 47.9 ps, where the
   one-shots' late nodes swing the same way, and with both loaded the deck
   ran past 1 ns. A start from the node voltages of a 0.2 ps run at 80 ps
   (device-internal nodes left at zero) stopped at 4.5 ps, on a phase
   buffer edge again. refin, its 50 Ohm, the detector's and one-shot's weak
   cross pairs, the lane stand-ins, gmin, rshunt, abstol and xmu each left
   the stop at 32.9 ps. At ff these light nodes switch in less than a step,
   and their charge of about 0.1 fC lies far below ngspice's default charge
   tolerance of 10 fC, so the truncation error most likely never cuts the
   step ahead of them. With chgtol=1e-17 the deck ran through 1 ns and 3 ns
   (76 CPU seconds), and with a 3 ps maximum step through 3 ns (36 CPU
   seconds), against a stop at 117 ps with chgtol=1e-16. The loop bench now
   reruns a stalled session at 3 ps. The settling run with the behavioural
   ring and divider also stops at ff at 5 ps, 29 ps after its start.

4.16 Behavioural divider put the feedback edges on the step grid
   The first settling run at tt (behavioural ring and divider, commit
   d78c463) read its phase error in steps of exactly 5 ps: 233, 103, 23,
   -17, -47, -42 and so on down to -7 ps at 300 ns. Each feedback edge
   crossed within one step, at the same place on the 5 ps grid that the
   reference source's breakpoints set. The toggle latches of divider_beh
   settle with a time constant of 2 ps, well inside a step, and their
   1 fF holds far less charge than the step control heeds (4.15), so the
   loop itself saw its phase in steps of 5 ps. In 30 ns runs of the same
   deck the delay from a ring edge to the feedback edge varied by 4.2 ps
   as it was, and by 3.6 to 4.4 ps with the latches at 10 or 20 ps, 100 fF
   or 1 pF, or a 60 mV clock threshold. The settling run now takes the
   feedback from the behavioural ring's phase (divider_phase), whose delay
   from the ring edge stays within 0.05 ps in the same run.

4.17 Settling run started with a frequency step
   With the behavioural ring run at the frequency that the block
   measurements' own tuning curve gives at the lock point, the settling
   runs of commit 92ab729 started 0.19 % fast at tt, 0.46 % fast at ss and
   0.28 % slow at ff, since that curve and the loop bench's ring points
   put 4.0 GHz a little apart. From the 250 ps step the error then swung to
   -52 ps at tt and -85 ps at ss and came back at about 0.2 ps a
   nanosecond, so ss would not have settled within 400 ns. For a pure
   phase step the per-cycle model, on the tt and ss plant files with the
   pump currents scaled as in 2.6, swings to about -29 and -15 ps. The behavioural ring
   now runs at 4.0 GHz at the lock point that the bench's own ring points
   give, where the transistor run starts, and takes only K_v, K_p and g_mB
   from the block measurements.

4.18 Short transistor run started off frequency
   The ten-cycle transistor runs of commit 8ad6e8e started at the lock
   point of the bench's ring points, where the whole transistor deck ran
   0.50 % slow at tt, 0.45 % slow at ss and 0.89 % slow at ff (feedback
   periods of 4020.3, 4018.0 and 4035.5 ps before the enable). The ring
   points place the ring with other loads and for 3 ns only. Over ten
   cycles the frequency error outweighed the 40 ps step: the error grew
   from 30.3 to 85.7 ps at tt and from 29.2 to 81.6 ps at ss while vctrl
   fell, so the bench read a correction of the wrong sign, and the tt count
   read 15.9. The bench now runs the transistor deck free to the enable
   first and starts the short run where K_v puts its ring at 4.0 GHz. In
   the runs of commit e4d9ffc the feedback period before the enable was
   then 4000.05, 3999.96 and 4000.37 ps at tt, ss and ff, and the error
   fell from 30.2 to 1.7 ps, from 29.3 to 8.1 ps and from 31.1 to -3.7 ps.
   The ff run overshoots with a damping of 0.74, which the first test of
   the sign (the last error on the same side as the first or within a tenth
   of it) read as wrong, so the sign is now right when the last error is
   under half the first.

4.19 Transistor loop at ss slower than the model over ten cycles
   Against the ten-cycle transistor run of commit e4d9ffc, less the static
   error of the settling run, the model differs by 13.9 % at tt and 32.3 %
   at ss, each at the last cycles. At ss the transistor error fell from
   29.3 to 8.1 ps while the model's fell to -2.4 ps, and against the
   settling run, whose ring is behavioural, the model agrees within 3.9 %.
   So the transistor ring answers the pumps more slowly at ss than the
   block measurements say, for a cause not yet found. A load on vbp that
   the C2 measurement leaves out is a candidate. The row is open at ss.

4.20 Spur and static error of the two step signs still apart at tt
   The settling run at tt gave -64.8 dBc and -4.0 ps from a +250 ps step
   (commit 8ad6e8e) and -57.1 dBc and +0.9 ps from a -250 ps step (commit
   4cba92d, LOOP_FORM=settle LOOP_STEP_PS=-250, the same deck). Both runs
   stopped at 398 ns on a drift just under 1 ps over ten cycles, from
   opposite sides of a final value near -1.5 ps. The spur fit takes out
   the part of the tone that follows the error left against the mean of
   the last ten cycles, and that mean is still about 2.5 ps off the final
   value, so the tail is not fully taken out. A stop rule that fits the
   tail, or a tighter drift limit, is still to come, and both signs are to
   be run again.

   On the present cells both signs were run again at every corner
   (LOOP_FORM=settle, run_bench at commit 6436488 for +250 ps and d17cd36
   for -250 ps, 2026-12-21). The spur read -60.9 and -61.6 dBc at tt,
   -59.8 and -50.5 dBc at ss and -90.5 and -64.7 dBc at ff; the static
   error read -4.5 and -0.8 ps at tt, -5.7 and +9.0 ps at ss and -2.5 and
   -3.4 ps at ff. At ss both runs stopped while the error still moved by
   0.08 to 0.1 ps a cycle toward a final value near +1.5 ps, a tail of
   about 300 ns, of the order of the slow pole that a damping of 1.9
   gives there. Every figure meets its row, but the two signs agree
   within 2 dB only at tt. Running the tail out to 0.5 ps would take about
   800 ns more at ss, three times the settling run's CPU time, so the stop
   rule stays as it is for now. The tail fit of 4.23 replaced that mean,
   and the same six waveforms then read -64.4 and -65.5 dBc at tt and
   -61.7 and -62.4 dBc at ff.

4.21 Short transistor run at ss read as a wrong correction
   In the CI rehearsal of commit 6022449, on the scaled ring of 1.11 with
   pump_p at 14 fins, the loop bench's short run at ss started from
   0.40859 V, where the free run and K_v put the ring at 4.0 GHz, but
   the ring ran about 0.55 % fast: the first error read 10.4 ps instead
   of the 40 ps set, and the error then fell by 22 ps in the first cycle
   and by 1.6 ps in the tenth, to -86.8 ps. The loop was pulling the ring
   back with vctrl rising, so the correction had the right sign, but the
   bench's test (last error under half the first) read it as wrong and
   the bench stopped. On the cells before the ring was scaled the same
   run went from 29.3 to 8.1 ps. The scaled ring's vbp recovers slowly
   after a start (1.13), and a vbp that starts away from its settled
   level would run the ring fast for the first cycles, which is the most
   likely cause; it was not confirmed. The start of the short run, and a
   sign test that reads a decaying frequency error, are still to be
   mended.

4.22 Short transistor run enabled while the ring's bias still settled
   Nothing moved the ring at the enable. In the waveforms of the
   rehearsal of 4.21, vbp left its initial condition in the first time
   step (0.410 to 0.442 V at ss, 0.397 to 0.439 V at tt, 0.415 to 0.471 V
   at ff) and came back through the bias buffer with a time constant of
   about 3 ns at ss. At ss the ring's period fell from 252.2 ps over 2 to
   4 ns to 248.9 ps over 10 to 12 ns while vctrl stayed within 2 uV. The
   feedback period of 4000.4 ps that the bench read from the edges at 4
   and 8 ns was thus that of a ring still slowed by its bias, and at the
   enable the ring ran 0.55 % fast. After the enable vctrl rose by only
   0.06 mV, and the change of the error a cycle fell from -22.7 to -1.6 ps
   as the proportional pump held vbp up. At tt the same start left the
   ring 0.06 % fast. Reruns of the ss deck to 6 ns showed vbn kicked from
   0.360 to 0.437 V in the first step as well, and setting the ring's tail
   nodes and the pump mirrors in .ic changed neither kick. The free and
   short runs now enable the detector at 30 ns and fail if the ring's mean
   period moves by more than 1e-4 from one feedback period to the next
   before the enable. The sign test now fits the change of the error a
   cycle against the error, and the correction is right when the fitted
   share is positive and the last change is under half the first, so the
   pull-in of a start frequency error counts as right and swapped pumps
   still read wrong. At commit 36d0f68 (LOOP_FORM=short at ss) the ring
   held 250.015 ps from 16 to 30 ns, the feedback period before the enable
   read 4000.28 ps with a drift of 3.3e-6, and the error went from 27.2 to
   -3.4 ps, with 0.184 of the error taken off a cycle. The two-run bench
   at commit 6436488 then gave the results in the table below, where the
   rehearsal had read 23.4 % at tt and no figure at ss.

   ====  ====================  ==============  ===============
   Run   Short run error (ps)  Share a cycle   model_err_pct
   ====  ====================  ==============  ===============
   tt    29.3 to -2.8          0.192           5.85
   ss    27.2 to -3.4          0.184           11.62
   ff    32.0 to -4.8          0.158           2.85
   ====  ====================  ==============  ===============

   The settling run keeps its enable at 10 ns, where its behavioural ring
   still drifted by 5.0e-4 at tt and 1.2e-3 at ss from one feedback period
   to the next.

4.23 Static error and spur read against a tail that still moved
   The settling run's error a cycle decays with two real poles at tt and
   ss and as a damped oscillation at ff, and the slow part still moved
   when the run stopped. Fitted to the six waveforms of 4.20, the slow
   pole lies near 24 cycles at tt and 76 to 96 cycles at ss (300 to
   380 ns), and at ff the envelope decays in 9.5 cycles with a period of
   about 85 cycles. The mean of the last ten cycles, which the stop rule,
   the static error and the spur all took as the final error, was still
   about 2 ps off at tt and up to 8 ps off at ss. The spur fit takes out the
   part of the tone that follows the remaining error, about 1 mrad for
   each picosecond at tt, and near the settled error that part cancels
   most of the tone, so a final error off by 1 ps moved the spur by up to
   9 dB at tt and ff.

   The error is now fitted from the first cycle within a tenth of the
   step to the end as a constant plus either two decaying exponentials
   or one decaying oscillation, whichever leaves the smaller misfit. The
   constant is the static error, and the settle time and the spur are
   taken against it. The spur's residual is the fitted tail, and the
   figure adds the tone that a static error off by 1 ps would give, since
   the fitted static errors of the two signs came within 0.5 ps of each
   other at tt and ff. Without a fit that spans one slow time constant
   and holds under 5 ps at the last cycle, the static error and the spur
   are left out and the settle time reads the run's last cycle. The run
   stops once the fitted tail holds 1 ps or less over two of its slowest
   time constants, the constant has moved by 0.5 ps or less against the
   fit without the last ten cycles, and 16 settled cycles have followed,
   or at the limit of 482 ns.

   ====  ====  =========  ===========  ==========  ==========  =========
   Run   Step  Stop (ns)  Settle (ns)  Static      Spur (dBc)  CPU (s)
                                       error (ps)
   ====  ====  =========  ===========  ==========  ==========  =========
   tt    +250  430        257.7        -2.44       -66.7       890
   tt    -250  430        262.2        -2.35       -65.0       872
   ss    +250  482        357.7        +1.80       -59.5       896
   ss    -250  482        342.2        +0.86       -60.2       915
   ff    +250  270        169.8        -2.68       -63.3       891
   ff    -250  270        166.3        -2.68       -62.4       911
   ====  ====  =========  ===========  ==========  ==========  =========

   The runs use the new rule (run_bench, 2026-12-21): LOOP_FORM=settle at
   commit 2e7ee1a for ss, 21f4ec5 for ff and 9a319e5 for tt at -250 ps,
   and the two-run form at 21f4ec5 for tt at +250 ps. CPU is that of the
   settling run's attempt that went through, at a 3 ps step at ff after
   a stall at 5 ps. The two signs now agree within 1.7 dB and 0.94 ps at
   every corner. The waveforms of 4.20 at tt, which stopped at 364 and
   396 ns under the old rule, read -64.4 and -65.5 dBc and -1.97 and
   -2.45 ps with the fit. At ss both runs reach the limit with 3.5 ps of
   tail left over 1.1 to 1.4 slow time constants, and the step-weighted
   pair of both signs, which cancels a response in proportion to the
   step, settles at 1.13 ps. The settle time at ss, now taken against the
   fitted final error, reads 342 and 358 ns where the moving mean gave 50
   and 58 ns. The settling run
   takes 880 s of CPU at tt instead of 750 s, 900 s at ss instead of
   577 s and 900 s at ff instead of 1004 s.

4.24 Model agreement at ss read against the settled error of the other run
   The clean-clone CI run of commit 673452d (2026-12-22) read
   model_err_pct 28.09 % at ss against the specification's 20 %, after
   11.62 % in the run of 14efdd2 on the same cells. The comparison takes
   the ten-cycle transistor run less the settling run's static error and
   the model less its own final mean. That static error is now the fitted
   constant of 4.23, +1.80 ps, where it was the mean of the last ten
   cycles of a tail still moving, -5.73 ps. At ss the slow pole of 76
   cycles holds a part of the step that ten cycles never reach: the short
   run's correction fit gives a share of 0.184 a cycle against a drift of
   -1.55 ps a cycle, so over its ten cycles it heads for about -8 ps.
   Read again on that run's records (model/loop.py compare), the figure
   is 28.07 %, 24.87 % and 23.62 % with +1.80, +1.13 and +0.86 ps, and
   11.62 %, 12.63 % and 10.79 % with -5.73, -3.0 and -8.4 ps. So the row
   depends on a final error that the short run does not show at ss, and
   the old figure met it only through the moving mean. At tt and ff the
   same run reads 4.25 % and 3.26 %. No repair is made yet. A short run
   long enough for the slow pole, or a comparison on the settling run,
   is still to come, and the row stands on the pending list.

4.25 Free and short runs kicked by their uic start
   With uic, the first time step at ss moved vbp from 0.4126 to 0.4440 V
   and vbn from 0.3578 to 0.4332 V, although 0.4126 V is also vbp's running
   level. The bias then relaxed with a time constant of about 2.6 ns, which
   is why the bench waited until 30 ns before the enable (note 4.22).
   Clamping the ring nodes alone for 2.5 ns left vbp at 0.4179 V at 3 ns
   and a drift of 3.4e-3 a feedback period at 11.8 ns. The free and short
   runs now also hold vbp and vbn at their DC levels from the window sweep
   through 100 Ohm during the clamp, and vbp stays within 0.02 mV of
   0.4126 V after the release (free-run decks at ss, band 0, 0.411 V, and
   tt, band 3, 0.397 V, on the code of 7dec780).

4.26 Open band capacitor plates crept after the clamp
   With the bias clamped, the ss ring (band 0, every band capacitor
   switched off) still slowed for tens of nanoseconds while vbp and vbn
   held steady. The free run read a drift of 1.7e-3 at 11.8 ns and 1.0e-4
   only at 23.9 ns. uic starts the plates of switched-off capacitors at
   zero, the ring's swing drives them below ground where the open switch
   conducts, and they take tens of nanoseconds to settle. Each such plate
   now starts where the capacitor holds vdd less the ring's swing, taken
   from the ring point nearest the lock point. The ss ring then held 503.96
   to 503.99 ps from 4 to 16 ns, with a drift of at most 3.4e-5 at every
   check (run_bench loop at 7dec780 for tt and f299628 for ss and ff).

4.27 The ff stall moved to the opening of the clamps
   With the clamped start, the ff transistor runs at 5 ps get past the old
   stop at 32.9 ps (note 4.15). They now stop 27.5 ps (short runs) or
   222 ps (free run) after the clamps open, again naming refin. Saved
   around the stop, the nodes with the largest single-step swings are the
   dum nodes of the phase buffers and converters and the outputs of the
   unloaded converters, 0.53 to 0.58 V in one 5 ps step, the 0.15 fF cell
   nodes of note 4.15, so the cause lies in the cells, which this change
   leaves alone. With chgtol=1e-17 the ff free run went through 12 ns at
   5 ps, but in 150 CPU s against 62 s at 3 ps, so the bench keeps the
   3 ps rerun, about 10 s a run. The settling run at ff stalls at 39.9 ns
   at 5 ps, naming refmid, and was not looked into (run_bench loop ff at
   f299628).

4.28 Model agreement from three short runs
   The comparison no longer subtracts a settled error taken from the
   settling run (note 4.24). Three ten-cycle transistor runs start from the
   same locked state, their decks identical up to the enable and their
   feedback edges there equal, with a 40 ps late edge, a 40 ps early edge
   and no step. Each signed run less the run without a step is compared
   with the per-cycle model's response to a step with the same first
   difference, less the model's own run without a step, and the figure is
   the largest per-cycle difference over the first difference, for the
   worse sign. It reads 3.84, 4.46 and 3.39 % at tt, ss and ff, from the
   late edge each time, where the early edge reads 0.68, 1.09 and 1.27 %.
   The step plus the reset pulse stays 163.5, 325.1 and 105.5 ps inside
   the one-shot's limit (run_bench loop at 7dec780 for tt and f299628 for
   ss and ff, 2026-12-22).

4.29 Loop bench lost its ring points to the staged ring deck
   In the clean-clone CI run of 76e3912 the loop bench failed at every
   corner before its first run with "ring_point.sp has no placeholder
   {{stop_lines}}", because the ring bench's point deck had become a
   staged deck with clamps, while the loop bench's band search still
   filled it as a batch deck. The band search now fills a batch deck of
   its own, loop_ring_point.sp, the same ring and start as before, and the
   loop bench at tt gave settle_ns 253.7, spe_ps -2.453, spur_dbc -66.54,
   ratio 16, power_mw 3.956 and model_err_pct 3.783 in 1076 CPU s
   (run_bench loop tt at 3c7709f with the model bench's clamped gains).

4.30 Added TIE under supply ripple is three times the stretch row
   With 20 mV peak to peak at 25 MHz on vdd the transistor loop at tt read
   24.90 ps of TIE peak to peak at ph0 (24.46 ps at a 1.25 ps step),
   against 8 ps. The ring's own crossings read 24.4 ps and the phase
   buffer adds 1.3 ps. vctrl follows vdd, as C1 and C2 return to vdd, so
   the rest of the ring's supply sensitivity sets it, at twice the loop
   bandwidth where the loop takes little off. No repair was made with the
   bench; the row is stretch and printed unmet (run_bench ripple tt at
   828f38d, 2026-12-22).

4.31 The ripple window begins before the onset has died away
   The ripple starts at the enable near 16 ns, so the window of 100 to
   200 ns begins 84 ns after it. The halves of the window read 22.8 and
   23.4 ps peak to peak and the later half's mean lies 2.4 ps below the
   earlier's at both steps, so a small part of the onset's tail remains in
   the figure. The bench now logs both halves (run_bench ripple tt at
   828f38d, halves from its record at b26f50d).

5 Measurement code
------------------

5.1 Ring bench could not read its own waveforms
   read_wrdata rejected the ring bench's files, three columns where four
   were expected, because the decks set wr_singlescale. The decks no longer
   set it, and the reader keeps refusing single-scale files.

5.2 Pump offset run drove UP and DN inverted
   The pump bench's offset transient passed each pulse through two kit
   inverters and an inverting driver, so UP and DN were asserted for all
   but 40 ps of each period instead of for 40 ps. The drivers now take the
   complement, and the offset at tt reads -2.19 ps with short equal pulses
   against -2.38 ps before (pump bench, tt).

5.3 Stop time read to six digits
   The div bench at tt failed its own stop check on the 3 GHz divider run,
   which reported 2.73333e-8 s against a stop time of 2.7333333e-8 s,
   because echo prints six digits. The stop check now allows a relative
   shortfall of 1e-5, far less than any aborted run leaves.

5.4 Per-cycle high-pass of the loop model too high for noise
   The per-cycle form of closed_loop in model/loop.py gives a high-pass
   magnitude that falls only in proportion to frequency below about 1 MHz
   (1.3e-4 at 10 kHz, against 7e-6 for the continuous form), where a type-II
   loop's falls with its square. Shaped by it, pump_i's share of the tt
   jitter estimate grew from 2.2 to 4.8 ps and the total from 7.7 to
   9.2 ps. The jitter estimate used the continuous form of the same module
   until the per-cycle form was mended (failure 5.5), and uses the
   per-cycle form since.

5.5 Per-cycle transfer read the phase state, not the feedback edge
   The cause of failure 5.4 was in model/loop.py. The per-cycle transfer
   took as its output the ring's phase state half a period after the
   reference edge, times the period, and left out that the ring's
   frequency at that moment moves the next feedback edge as well. In the
   linearised loop that stands for half a period of extra delay, so 1 - H
   fell only in proportion to frequency. The output is now the time of the
   feedback edge itself, taken through the same linearisation. With
   tests/cases/plant_tt.json the high-pass is 3.29e-6 at 10 kHz against
   3.25e-6 for the continuous form and falls with the square of frequency,
   which a test now checks. The per-cycle figures of tt band 3 moved from
   15.6 MHz with 1.19 dB of peaking to 16.3 MHz with 1.37 dB.

5.6 Held-pump operating point did not solve
   The model bench first took the ends of the pump's output range from an
   operating point of replica bias, ring and pump_filter with UP held and
   vctrl free, and another with DN held. At tt the UP-held point failed
   under gmin and source stepping (trouble with node xbias_up.amp_d), with
   vctrl free or forced, while the DN-held one solved. The range now comes
   from a DC sweep of vctrl from 0 V to the supply, with copies of pump_i
   holding UP and DN beside the loop's idle pumps, and each end is where
   its held current falls below 1 % of its largest (0.005 and 0.685 V at
   tt).

5.7 K_v from three window points was 7 % off
   K_v from the parabola through the window's ends and middle, as the ring
   bench takes it, read -34.6 GHz/V in band 3 at tt, where two rings 10 mV
   either side of the 4.0 GHz point, each on its own replica, read
   -37.0 GHz/V. A parabola's slope at the middle equals the chord between
   the ends, and the curve is steeper than that near its 4.0 GHz point.
   The model bench now takes K_v and K_p of every band from pairs at that
   point and adds the K_v pair's two points to the band's tuning curve.

5.8 Model bench over its CPU time
   With every load of the ring, the lane stand-ins and the divider
   included, 24 tuning points and eight K_p runs took 645 CPU seconds at tt
   before the rest of the bench had run. What the phase buffers and
   converters drive does not reach the ring: band 3 at tt ran at
   4.00206 GHz with and without the lane stand-ins and the divider, and the
   run took 1.5 times as long with them. The gain runs now carry the phase
   buffers and converters only, each band takes two points at the window's
   ends and one run of four rings for its gains, and a point needs one
   whole cycle after 0.3 ns instead of two (K_v and K_p of tt band 2 moved
   by 0.2 % at most, and the runs took a third less time).

5.9 Window sweep did not start at ff
   At ff the tuning window's DC sweep (bench/decks/ring_window.sp through
   bench::window, which the ring, loop and model benches share) stopped at
   its first point, vctrl 0.1 V, with "Timestep too small" on xbias.amp_d,
   on the cells of f112b3e. The same deck started at 0.2 V or 0.4 V solved.
   On the cells of d4120ca (C1 15 pF, pump_p 12 fins) the sweep from 0.1 V
   solved at ff, and the model bench at ff read the same figures as a copy
   whose sweep starts at 0.2 V. The first point stays the weak one, and the
   shared sweep still starts at 0.1 V.

5.10 Model comparison read a frequency step as model error
   The tt transistor loop bench run outside signoff on 2026-12-20 (cells of
   commit 810516e, band 2) was compared by model/loop.py compare with the
   parameter set of a model bench run at tt the same evening. Started at its
   lock point, the model missed the transistor trajectory by 31 % of the
   239 ps first error, largest at cycle 10. Before the enable the
   transistor ring ran at 3.980 GHz (feedback period 4020 ps), because the
   bench's lock vctrl comes from its own short ring sweep, so the record
   holds a 0.5 % frequency step besides the phase step, and the transistor
   error decays slowly through zero to its final mean. The comparison now
   starts the model with the same frequency step, taken from the feedback
   period before the enable (--fb-period) or else from the record's vctrl.
   The figure is then 2.1 % (2.4 % from the vctrl record), against the
   specification's 20 %.

5.11 Slowest held run read as a stopped divider
   The ring bench at tt (cells of c9d1092) printed div_ratio_fast = 0,
   although 31 of its 32 held runs counted 16. With DN held from the top
   of the pump's range, band 7 ran at 0.769 GHz, so one divider cycle took
   21 ns, and the run reached its 40 ns limit before it had completed a
   whole divider cycle after settling. A ring below about 1 GHz also read 0 GHz, having no
   whole cycle in its last nanosecond. A held ring that still runs now goes
   on until two divider periods at its own frequency have passed its
   settling time, up to 80 ns, and its frequency is read over the last
   2 ns. That run alone, repeated on the same cells, counted 16 at 42 ns.

5.12 Ring bench over its CPU time
   Run outside signoff at ss on the sources of c7c5a9c, the ring bench took
   2479 CPU seconds, 1637 of them in its 20 held runs (2846 to 3407 s a
   corner in the CI rehearsal of 2f95175). Every tuning point and K_p run
   took a 2 ps step, the bound on nearly every time point, which is 100
   steps a cycle at 5 GHz and over 300 at 1.5 GHz. Every held run took 2 ps
   with UP held and 4 ps with DN held whatever its ring's frequency, and
   went on for a fixed 6 ns from the lock bias before its one counted
   divider cycle. Each transient now takes the largest step that gives 50
   steps a ring cycle, up to 8 ps: a point takes it from the same vctrl in
   the band before, a K_p pair and a held run from their start frequency
   with a tenth in hand, and a point or held run found faster than its
   step allows is run again. A held run now counts every divider cycle
   from 2 ns on, through the one-shot's kick, and stops once two whole
   cycles have been counted from the first ring edge after which vbp -
   vctrl stays within 1 mV of its latest value (5.6 to 7.1 ns from the
   lock bias at ss, 15 ns from the top of the pump's range, where the
   saturated replica amplifier lets the kick decay more slowly). The same
   ss run then took 1751 s, 1346 of them in the held runs. fmin and fmax
   read 0.3 and 0.2 % higher and the K_v and K_p of every band up to 0.8 %
   larger, the overlap and every count stayed the same, and each held ring
   ended within 1 % of its former frequency, at a later time. The weakest
   held ring, band 7 with UP held
   from the floor of the pump's range, read a swing of 99.8 mV at 5.2 ps
   against 110.3 mV at 2 ps, although its frequency agreed within 0.2 %.
   The most likely cause is the damping that xmu=0.4 adds in proportion to
   the step, which this run did not confirm. At ff nothing was gained: the
   sweep took about a tenth longer, since its fastest points now step at
   1.4 ps, and every transient at 8 ps and every held run at 4.5 ps stalled
   within its first 0.5 ns, as did some points at 3.6 to 4 ps. Each went
   on at half the step, so the held runs took about as long as before (847
   against 808 s for the eight runs both versions finished).

5.13 Tuning window held points where the ring stopped
   At ss, -40 C, 0.665 V the DC conditions of the window (replica within
   10 mV, pump currents within 10 %) held from 0.295 to 0.460 V, but band 7
   run for 3 ns from the window's top gave 23 mV of swing at 0.460 V and
   ran below 1 GHz from 0.445 down to 0.400 V. Every bench that shares
   bench::window took points where the ring stopped or could not be
   measured. The window's top is now lowered by 3 ns runs of band 7 from
   the DC top down, doubling the step until the ring runs at 1 GHz or more
   with 150 mV of swing and then halving the gap to one sweep step
   (model/tuning.py next_top). At ss cold eight runs put the top at
   0.395 V (band 7 at 1.02 GHz), about 90 CPU seconds. At tt, ss, ff and the
   other crossings the first run passes and the DC top stands.

5.14 Window sweep did not start at ff after the preset change
   With the preset of failure 2.7 in the netlist the window's DC sweep
   at ff stopped at its first point, vctrl 0.2 V, with "Timestep too small"
   on xbias.amp_d, as in failure 5.9. The sweep now starts at 0.4 V, inside
   every window, and runs down to 0.2 V and then up to vdd less 50 mV, each
   point starting from the one before. The windows at tt, ss and ss cold
   came out as before.

5.15 Loop over 16 MHz in the lower bands at ss cold
   The model bench at ss, -40 C, 0.665 V (make crossings, commit a170f1d)
   gave bw_max_mhz = 22.21 against the specification's 16 MHz. Bands 0 to 4
   reach 4.0 GHz there, band 4 at vctrl 0.299 V, 4 mV above the window's
   bottom, where pump_i gives 6.9 uA against 2.65 uA in band 0 at 0.345 V.
   The per-cycle model puts bands 2, 3 and 4 at 16.0, 18.6 and 22.2 MHz,
   with damping 1.37 or more. The pump's current grows as the lock point
   moves down the window (failure 2.3), and the cold window lies about
   65 mV lower than the others. No repair is made in the measurement code.
   The case stands as a listed row of the crossings.

5.16 ISF kicks landed in a ring still leaving its start
   The model bench of the pump_p fault copy stopped at tt in the clean-clone
   CI run of commit 77ce823 with "edge offsets spread by 0.11 of the rms
   phase step". The ISF deck starts both rings with uic, and the ring's
   internal nodes that the .ic does not set start at 0 V. Through the gates
   of the scaled ring they lift vbp from 0.398 to 0.470 V in the first step,
   so the ring ran 32 % fast at first and was still 14 % fast at the first
   kick at 0.75 ns, where a kick took 1.5 cycles to settle. The unpatched
   copy read a spread of 0.06 from the same start. The first kick now comes
   at 2.5 ns, where the period is within 0.3 % of its settled value; the
   reading before it spans one kick spacing, and the ISF step fails on a
   ring whose period moves by more than 1 % after the first kick. At tt
   (run_bench model tt, commit 0b923cd) the spread is 0.009, the
   fault copy reads damping 0.303, and the random jitter estimate stays
   7.66 ps, since the ISF and q_max moved together.

5.17 Slow held rings at ss cold read as stopped
   The ring bench at ss, -40 C, 0.665 V (make crossings, commit 0b923cd)
   gave div_ratio_fast = 0 against the specification's 16, although its
   other 18 held runs counted 16, the fastest of them band 0 with UP held
   from the floor of the pump's range at 7.71 GHz. The two runs with DN
   held from the top of the pump's range, where vctrl sits at vdd and far
   above the window's top of 0.405 V, were read as stopped. Their rings
   keep running. In band 0 the ring settled at 0.254 GHz (3.93 ns a cycle)
   with 192 mV of swing, and its one whole divider cycle, from 1.4 to
   53.4 ns, held 16 converter edges. The band 7 deck rerun alone for 60 ns
   ran at 0.104 GHz (9.6 ns a cycle) with 194 mV of swing. A held run is
   read as stopped when the converter gives no edge in its last 2 ns, which
   is less than one cycle of these rings, so the band 7 run ended at 4 ns. Two
   divider cycles after the steady time also take 126 ns in band 0 and
   about 310 ns in band 7, past the run's 120 ns limit. A held run now
   reads its ring as stopped only when over three of the ring's own
   periods, and at least 2 ns, the converter gave no edge and the ring's
   differential output moved by less than 10 mV. Its limit is six divider
   cycles at the ring's period after 2 ns, at least 120 ns and at most
   1.5 us, and it stops after one steady divider cycle (failure note 5.21). At ss cold
   (run_bench at 1d2deea) band 0's run counted 16 at 182 ns and band 7's at
   361 ns, its ring at 0.105 GHz with 192 mV of swing, and div_ratio_fast
   read 16. The two runs took 493 and 859 of the bench's 3869 CPU s.

5.18 Bias start-up run stalled at ff with doubled wire loads
   The model bench at ff with wire = 2 (make wire2, commit ba2e523)
   stopped in its bias start-up run with "Timestep too small" at node pd,
   12 ps into the run, while the bench's pd source falls on its 20 ps edge.
   The same deck at wire 1 runs in about 2 s at every corner. pd was driven
   by an ideal source with no source resistance, against the gates of the
   replica bias and start-up, and carried no wire load of its own. Two
   reruns of the deck alone at a 0.1 ns and a 10 ps maximum step had not
   finished after 20 minutes and were stopped, so a smaller step is no
   repair.
   Copies of the deck were then run alone at ff, ff hot and ff rc with
   wire from 1 to 3 in steps of 0.25, 27 points in all. With the ideal
   source the ff runs stalled at wire 1.5, 1.75 and 2 and ran at the
   other loads. Driving pd through 50 Ohm with its 20 ps edge and a wire
   load, as the other bench inputs are driven, let wire 2 through but
   stalled at ff with wire 1.5 and 1.75 and at ff rc with wire 1.25, and
   slower edges of 0.1 to 5 ns stalled within the edge at ff with wire 2.
   The bench's two-stage input buffer in front of pd stalled at ff with
   wire 2 and 2.25. In the last step before the stall, 4.6 ps long, the
   amplifier's header node rose from 0.12 to 0.41 V, and a copy run at a
   0.1 ps maximum step passed the same instant, so the stall comes from
   the trapezoidal step control on that fast, lightly loaded node and the
   source only moves it. With gear the ideal source stalled at ff rc with
   wire 1, and a 1 ns edge through 50 Ohm at ff with wire 2.
   The deck now drives pd through 50 Ohm with its 20 ps edge and 0.15 fF
   of wire, and runs gear. All 27 points ran through, and where
   trapezoidal runs also ran through the start-up time agreed within
   0.01 %. The model bench at ff with wire = 2 then ran through (run_bench
   model ff wire=2, commit aa16c4e, 2026-12-21, 1104 CPU s): bandwidth
   8.654 to 11.87 MHz, least damping 0.7289, lock from reset 4.804 us and
   start-up 0.2441 us, against 8.599 to 11.86 MHz, 0.7288, 4.804 us and
   0.2441 us at wire 1 in the CI run of commit 14efdd2.

5.19 Window-top points read while still slowing
   At ss cold and ff rc (make crossings at 0b923cd) the tuning points at
   the window's top were still slowing at the end of their 3 ns run, band 0
   at ff rc from 150 to 510 ps a cycle, so their frequencies were read from
   a transient. Read on the 3 ns records of the CI run of 14efdd2, the mean
   period of the whole cycles in the last nanosecond differs from that of
   as many cycles before them by up to 39, 7 and 49 % at the top of the
   window at tt, ss and ff, and by 0.6 to 2.3 % at its bottom. A tuning
   point now runs again for 6 and then 12 ns while that drift is over 2 %,
   and the summary leaves a point still drifting at 12 ns out of its band
   and counts it in unsteady_points. A ring below 1 GHz is read on its last
   cycle while that cycle ended within 1.5 of its periods of the record's
   end, since a steady ring at 0.79 GHz read 0 when its last cycle began
   more than 2 ns before the end. At ss (run_bench at ea9d269) two top
   points ran again for 6 ns, and fmin, fmax and overlap stayed within
   0.03 % of the CI run. At ss cold (run_bench at 1d2deea) 16 points ran again,
   two of them also for 12 ns. Read by the summary of 0249b0d on that run's
   records, the top points of bands 0 to 7 settled at 0.66 to 1.58 GHz,
   band 7 at 0.661 GHz (1513 ps a cycle over its last 6 ns) where its 3 ns
   run had read 1.00 GHz, and band 0's bottom point at 6.105 against 6.256
   GHz. The window-top search of bench::window still takes 3 ns runs of
   band 7 and kept 0.405 V as the top at ss cold, where band 7 settles
   below its 1 GHz condition. That search is shared by every bench that
   takes the window and is not changed here. At ff rc (run_bench at
   64f586b) 13 points ran again for 6 ns, and band 7 at the window's top
   of 0.490 V settled at 0.816 GHz where the window-top run read 1.53 GHz.

5.20 Start-up stalls at ff went on at half the step
   In the CI run of 14efdd2 at ff every held run stalled within its first
   0.5 ns, at 8 ps from the ends of the pump's range and at 4.5 ps from the
   lock bias, as did some tuning points near 4 ps, and each then ran at
   half its step. The held run of band 1 with UP held at ff, rerun alone
   from its CI deck, stalled with "Timestep too small" on xbias.amp_d
   within 0.13 ns at 4.5 and 3.6 ps and ran 12 ns at 3 ps in 89 CPU s. A
   stalled transient now goes on at two thirds of its step before it halves
   the step, which saves a quarter of the run whenever the larger step
   passes. At ss cold the tuning points also stalled at 8 ps on the same
   node and went on at 5.3 ps. At ff rc (run_bench at 64f586b) every held
   run from the lock bias stalled at 4.5 ps and ran through at 3 ps.

5.21 Held runs over their share of the ring bench's CPU time
   In the CI run of 14efdd2 the 20 held runs took 1632, 1868 and 2576 of
   the ring bench's 2107, 2785 and 4002 CPU s at ss, tt and ff. Each ran
   until two whole divider cycles had been counted after the kick. The
   divider passes through all 16 of its states in every cycle, so a second
   steady cycle at the same ring frequency repeats the first, and every
   cycle from 2 ns on, the kick included, is still counted. A held run now
   stops after one whole divider cycle from the steady time. At ss
   (run_bench at ea9d269) the held runs took 1078 CPU s and the bench
   1491 s, with every count 16 and fmin, fmax and overlap as before.

5.22 Ring gains read on a bias still settling from its uic start
   The model bench started its ring runs with uic and counted cycles from
   2 ns on. In band 7 at tt the K_v pair (0.341 and 0.361 V) read
   -37.5 GHz/V at 2.66 ns. The same deck run on to 8 ns read -38.2 at
   2.5 ns and -35.0 at 4 ns, and settled at -34.19, because each copy's
   replica was still settling from its uic kick. The ring runs now start
   clamped from an operating point, and the same pair read -33.83 GHz/V
   at 1 ns and -34.24 at 8 ns. Band 7's K_v in the loop model went from
   36.41 to 33.75 GHz/V and the least damping at tt from 1.039 to 1.084
   (run_bench model tt at 0cfa293 against 3fcf627, 2026-12-22).

5.23 Clamped start of the ISF run had no operating point with the divider
   With the ring nodes clamped, the operating point of the ISF deck (two
   loaded rings with dividers and lane stand-ins, the bias and the idle
   pumps) ended in NaN at xbias.amp_d after gmin and source stepping, with
   .nodeset and with .ic. Without the divider and the lane stand-ins it
   converged, with the replica output 3 mV from vctrl. A uic start with
   the clamps held for 1.5 ns left vbn and vbp 8 and 11 mV off. The ISF
   rings now carry only the phase buffers and converters that their nodes
   drive, as the gain runs do (note 5.8), and the first kick comes three
   cycles after the release. The jitter estimate at tt went from 7.659 to
   7.69 ps and the ISF transient from 155 to 100 CPU s (run_bench model tt
   at 0cfa293).

5.24 Band 0's K_p read 3 % high after the clamped start
   The switch node of a band bank unit that is off is held only by its off
   switch. At the operating point with its ring node clamped high it sat at
   0 V, a swing below the level the running ring pumps it to (0.03 to
   0.27 V at tt), and it rose by about 0.1 V over 5 ns. In band 0 at tt
   K_p read -14.69 GHz/V at 1 ns and -14.28 at 8 ns, and bw_min rose from
   9.394 to 9.626 MHz (run_bench at eb68ddc). Those nodes are now clamped
   too, at 0.3 V beside a ring node held high, and released with the ring.
   Band 0's K_p then read -14.22 GHz/V from 1 to 4 ns and bw_min
   9.405 MHz (run_bench model tt and ss at 0cfa293).

5.25 Bias operating point printout cut a node name
   In the print all of jitter_bias, the line of xpumps.xpump_p.tail_dn_2
   came out as "il_dn_2 = 0.0506", and the ISF deck's start then named a
   net that does not exist. A net outside every subcircuit must now be one
   of the bias deck's own nets, and any other is logged and left out
   (run_bench model tt at 0cfa293).

5.26 Model bench over its CPU time again
   The model bench took 1263, 874 and 965 CPU s at tt, ss and ff in the CI
   run of e4c0b1e. Of that, the ring runs' 2 ns of settling after a uic
   start, and runs repeated at twice the length, took 340 to 373 s, and the
   ISF run's 2.5 ns wait on two loaded rings took 155 s at tt. With the
   clamped start, ring runs that go on in the same session until steady,
   and the ISF rings with their near loads, the bench took 328, 237 and
   294 CPU s on a machine loaded to 6 or 7 (run_bench model at 0cfa293,
   2026-12-22).

5.27 Floating band bank nodes skewed stage 0 after a start
   In runs at ss (band 0, vctrl 0.4107 V, seed 0, spacing deck at
   c56d44b), a ring started from an operating point with its nodes clamped
   in the eight-phase pattern ran at 248.2 ps in its first cycle and
   250.8 ps after 2.7 ns, and pair 0 read -1.18 ps, falling to -0.10 ps at
   3.7 ns. The band bank nodes below the open switches float on their unit
   capacitors near 0 V, whatever level their ring node starts at. Once the
   ring runs, the p and n nodes of a stage sit up to 0.25 V apart and
   approach each other over tens of nanoseconds. A uic start leaves them
   the same way, and the 0.085 ps at ss without mismatch was mostly this.
   The clamp start holds each of them at 0.98 of its ring node's distance
   from the mean of the ring nodes until the release. The ring then runs
   within 0.2 % of its period from its first cycle, and seed 0 reads
   0.052 ps (spacing bench at ss, f134ef8).

5.28 Clamped spacing ring without an operating point for some seeds
   Gmin stepping always failed on the clamped ring and cost 4 to 6 s before
   source stepping converged, so it is left out. Source stepping alone
   failed for 9 of 31 seeds at ss (at xconv0.amp_b and xbias.amp_d).
   Starting each seed's operating point from the node voltages of the ring
   without mismatch (.nodeset) left six failures (seeds 12, 13, 16, 17, 25
   and 30), and at tt and ff the ring without mismatch fails too. Those
   runs start from uic at the window sweep's bias, with the clamps held for
   2 ns and then on by 0.5 ns, at most four times, while vbn or vbp moves
   by more than 0.5 mV. Seeds 6, 9 and 10, run both ways, agree within
   0.006 ps (spacing bench at ss, 10b287f and 6aed3d1).

5.29 A second operating point in one session ended in NaN
   In a spacing session at ss, an op, then alter of vctrl (even to its own
   value), then a second op ended with every node at NaN ("Timestep too
   small; trouble with node vdd"), while the same analysis in a fresh
   session converged. The bench takes each operating point from the run's
   own transient and moves vctrl by alter only after it (spacing bench,
   9317a8f).

5.30 The bias took 0.45 ns to follow a move of vctrl
   A 10 mV step of vctrl on the running ring (ss, seed 0, deck at c56d44b)
   moved the period by about 18 ps, by 6.25, 3.73, 2.13 and 1.13 ps in
   successive cycles, a time constant of about 0.45 ns, so each move of
   the retune cost a 0.5 ns skip and three extrapolated cycles. vbn and
   vbp are now held for 50 ps through 100 Ohm at their means over the last
   cycle, moved along the window sweep's slopes (-1.01 and 0.91 V/V at
   ss). The first whole cycle after the move is then within 0.06 ps of the
   new period (spacing bench, f134ef8).

5.31 A 2 ns uic hold at tt left seed 0 drifting at its first check
   At tt with a 2 ns hold, seed 0 settled at its first check while its
   cycles ran 250.97, 250.65 and 250.21 ps, and read 0.097 ps unscaled
   (0.029 ps scaled). vbn and vbp had moved by only 0.08 mV in the last
   0.5 ns of the hold, so the node still settling is not known. With at
   least one further 0.5 ns of hold, seed 0 reads 0.042 ps after one move
   (spacing bench at tt, 64cf54d and f134ef8).

5.32 Replica bias still settling at the clamp's release
   Released at 2 ns, the clamped point of band 0 at the window's bottom
   (tt, 0.340 V) read 9.637 GHz. Released at 1, 2 and 4 ns, the replica
   output stood -2.0, +4.95 and +9.31 mV from vctrl (+9.87 mV at DC) and
   the ring ran at 9.79, 9.64 and 9.55 GHz. Internal ring nodes left at
   zero by uic kick vbn, which the replica amplifier restores slowly at
   the window's bottom, and the 1 % rule on the last two cycles does not
   see a drift of 0.1 % a cycle. The clamps now hold on by 1 ns at a time,
   at most six times, until the replica output is within 1 mV of its DC
   level. The ring bench then read fmax 9.591 GHz at tt against 9.585 in
   the CI run of e4c0b1e (run_bench ring tt at 626f554).

5.33 Replica check refused every window-top point
   At tt the DC window ends +9.87 and -9.90 mV from vctrl, within 0.13 mV
   of the 10 mV that defines it. At the release the top points read
   -10.13 mV, so a 10 mV check there left all eight out and the summary
   failed. The check at the release now holds the replica output within
   1 mV of its DC level, and the 10 mV rule stays with the window (ring
   bench at 626f554, no point left out at tt, ss or ff).

5.34 Stalls on amp_d at the start and at the clamp's release
   At ff a clamped point at 8 ps stalled 21 ps into its run on
   xbias.amp_d. xbias.amp_top, xbias.pdb and xstart.up_s were not in the
   .ic, so uic started them at zero and amp_top pulled amp_d with it. With
   these set to vdd (bench::rail_levels), points still stalled on amp_d
   within 30 ps of the release, at ff at 4 ps and at tt at 8 ps. xmu 0.1
   and 0.2, gear, itl4 50 and 100, gmin 1e-15 and a breakpoint at the
   release did not help, and 2.5 ps ran through. Tuning points now step
   at most 2.5 ps, and none stalled at tt, ss or ff (626f554). Held runs
   start from a whole DC operating point with every bias node set and
   still stall on amp_d at 8 ps (6 runs at tt) and at 4.5 ps (every run at
   ff) within 0.02 to 2.3 ns of their start. They keep 8 ps and go on at
   two thirds of the step, which costs about 1 s a stall.

5.35 Held bench over its CPU budget
   The held bench took 807, 652 and 1207 CPU s at tt, ss and ff against
   ten minutes (run_bench held at 626f554, two jobs at once, machine
   loaded to about 7). The twenty held runs took 534, 432 and 849 s. Each
   runs about 8 to 17 ns from the lock bias and 29 to 53 ns with DN held
   from the top of the pump's range, until one whole divider cycle after
   the kick. The tuning points that give each band's lock bias (ends and
   middle of its window) took 205 to 332 s. The ring bench alone, on the
   window ends of every band, took 241, 158 and 224 CPU s.

5.36 Model bench lost a window point under the pump_p fault
   In the clean-clone CI run of 76e3912 the fault fault_pump_p_fins was
   not reported as caught, because its model bench at ff failed on
   "blocks_b4_0_3550: stalled before the release". The operating point of
   that clamped window point (band 4, 0.355 V) failed after gmin and
   source stepping on the patched circuit, while the same point converged
   without the patch. A run whose operating point fails now starts again
   from the same node voltages with uic, the clamps held 3 ns while the
   bias settles and the replica output checked at the release, and a
   stall after that goes on at 1.3 and 1 ps. On the patched copy at ff the
   point then read 9.949 GHz (9.874 GHz from the operating point without
   the patch), and zeta_min read 0.211, which fails damping as the fault
   must (run_bench model ff at 3c7709f).

5.37 A divider edge of the uic start read as a count of 14
   The held bench at tt in the clean-clone CI run of 3c221e3 read
   div_ratio_fast 14, failing divider_fastest, from band 7 held at the
   bottom of its range (DN from vctrl 0.7 V, ring 0.356 GHz). The divider
   gave an edge at 2.59 ns, before the converter's first whole edge at
   2.73 ns, from the uic state of its stages, and the cycle it opened held
   14 converter edges. The next cycle, from 39.85 to 84.84 ns, held 16.
   Whole cycles now begin at the divider's first edge after the converter's
   first edge at or after the settling time. All 120 held records of that
   run and of the run of 1033ba3 then read 16.

5.38 The pump_p fault of 5 fins gave no damping figure at ff
   With pump_p at 5 of its 56 fins the model bench read damping 0.111 and
   0.179 at tt and ss, but at ff (0.068) the logic's lock from reset on the
   faulted plant missed its budget, the bench exited with an error and the
   row gave no figure, so signoff did not count the fault as caught
   (clean-clone CI run of 3c221e3). The planted slip is now 26 fins for 56,
   under half the current as the former 4 for 14 was, which the loop
   model reads as a damping miss at tt and ff without losing lock.

5.39 Model and spacing benches stopped at their time limits
   In the clean-clone CI run of 3f009ac about 15 simulations shared the 8
   cores in the first half hour, and signoff stopped the model bench at tt
   in its ISF run after about 18 minutes and the spacing bench at ss after
   its lock point, at their limits of 20 and 30 minutes; the held bench at
   ff took 29 of its 40. In the run of 3c221e3 the same benches took 16,
   23 and 22 minutes. The limits in signoff/pll.toml are now 40, 60 and 60
   minutes. The CPU of each bench is unchanged, so the lever is fewer
   simulations at once, which is not yet taken.

5.40 The slowest held ring at ss_rc gave no count of 16
   make crossings on the cells of 969511a read div_ratio_fast 0 at ss_rc
   (ss, 125 C, 0.665 V, passives 0.8), from band 7 with DN held from the top
   of the pump's range. The ring ran at 0.770 GHz with 102 mV of swing, and
   no whole divider cycle of 16 came in 12. The same hold in band 0 (1.73
   GHz, 102 mV) counted 16. The converter's least swing at the range end is
   the suspect, not yet proven; the case is listed (crossing_held) and not
   repaired. The same run confirmed bandwidth_high at 17.53 MHz at ss_cold
   on the present cells (crossing_bw).

6 Control logic
---------------

6.1 A single slipped cycle went unseen
   In the single-slip case of the logic bench on the per-cycle plant (the
   typed-in linear plant file), with the slip total checked only at the end
   of each 64-cycle window, lock stayed declared. The slip gives one
   reference period of UP, the proportional pump kicks the ring ahead and
   the loop wins the cycle back within a few reference cycles, so every
   window read 64. A count sampled
   on the feedback edge that lines up with the reference would also have
   wavered by one count in lock. The feedback counter now advances on the
   falling edge of fb_clk, half a period away from the sampling edge, so
   the count is exact in lock, and once locked the slip total is followed
   every reference cycle and may not move at all.

6.2 A ring slow at its limit did not slip in the plant
   The first slow-ring case stepped the ring to 1 % slow at the fast end of
   its vctrl range on the typed-in linear plant. The loop slipped during the
   step and then held lock, every window reading 64. With vctrl held at the
   end of the pump's range, the proportional pump alone keeps the loop
   locked with a static phase error, up to a deficit that its offset can
   cover. Beyond
   that threshold the plant slips by about 2.5 % at once (tt plant of
   commit b851f6c), so no steady 1 % slip exists. The case now finds the
   slowest steady slip by bisection on the plant alone and drifts the ring
   there. This is a property of the loop, and the logic catches the slip.

6.3 Synthesis stopped on a declaration order that lint passed
   read_slang in Yosys refused rtl/pll_ctrl.sv because the window
   arithmetic used the sequencer's timer above its declaration, while
   Verilator's lint with -Wall had passed it. The declaration was moved
   up, and the logic bench runs both tools.

6.4 Slips won back inside a window let the lock chatter
   With a slip every 16 reference cycles that the loop won back each time,
   every window counted 64, so lock was declared over slipped windows and
   lost at the next slip. locked rose twice in 12 windows and was high
   2.6 % of the time (case slip_every_16 on the pll_ctrl of f0cbf03). Lock
   is now declared only over windows in which no cycle slipped (make logic
   at 0dd5bde).

6.5 A lasting loss left the loop closed and unlocked
   A ring drifted out of every band after lock held vctrl at its floor with
   no timeout, search or band_fail, because the timeout was disarmed at lock
   (case lasting_loss on the pll_ctrl of f0cbf03). A loss that lasts TIMEOUT
   windows now starts the sequence again, and band_fail follows 2384 cycles
   after the new search (make logic at 0dd5bde).

6.6 A timeout counted only from the loss searched after slips won back
   Two slips four windows apart, each won back, started a new search 512
   cycles after the first, since the second came before lock returned
   (registers case, working tree before 0dd5bde). Each slip that brings the
   balance since the loss back to zero now restarts the timeout.

6.7 A balance read at window ends missed slips won back across a boundary
   In slip_every_16 the window grid starts at the loss, so every window
   boundary fell between a slip and its recovery. The balance read -1 at
   each end and a search started after eight windows. The balance is now
   checked every cycle.

6.8 The cases' slip count read at the aligned edge
   Counting the plant's rises per reference period made a 5 % step look like
   a slip pair, since a rise a picosecond either side of the reference edge
   moves between periods. The cases now count rises between falling
   reference edges (bench/logic/history.py), and the step was raised to
   30 %, which slips for real.

6.9 Recovery after a lasting loss ended in band_fail at the reset registers
   With TIMEOUT at its reset value of 8 windows, slow_ring_at_limit ended in
   band 1 with band_fail (STATUS 0x0d) on the pll_ctrl of d1e1973 and the
   former plants. The code kept by the new search locks near the floor of
   vctrl, and its pull-in from the preset took more windows than the timeout
   left before the retry. The case had passed only because it wrote TIMEOUT
   24, and a reset value of 24 would have put a lock that needs the retry
   at about 11.6 us. The timeout of a close now restarts at every window
   whose count lies nearer 64 than the search's count and every closed
   window before it, so a loop still pulling in keeps its close, and lock
   from reset is not delayed (4.548, 4.804 and 5.316 us at tt, ss and ff
   before and after). Every recovery case runs at the reset registers, and
   relock_near_floor, where only code 000 reaches the target near the floor
   of vctrl, failed three checks before the repair (band 1, band_fail) and
   locks 000 6.34 us after the new search with it (make logic at 759f4af).
   band_fail now follows a close at most one window later for each count
   of the search's distance, and no_band_locks reads 13.64 us against
   9.54 us.

6.10 band_override was read twice
   The logic took band_value at the start of the sequence but band_override
   when the start-up wait ended. A CTRL write during the wait skipped the
   search and closed on the first trial code, or searched from a leftover
   code with the retry disarmed (override_written_in_wait failed all five
   checks on the pll_ctrl of d1e1973). Both fields are now read on the
   cycle at which the sequence starts.

6.11 A search on a silent divider kept the wrong code
   With the divider output held low from a restart for 3 us, every trial
   counted 0, the search kept a code of its own making and the loop locked
   in band 0 where band 3 is right at tt (dead_ring_search on the pll_ctrl
   of d1e1973). A search window without a feedback edge now steers nothing:
   pd rises for 16 cycles, the sequence starts again with the start-up
   wait, and the third silent window in a row sets band_fail, 6.86 us after
   the start (dead_ring_search and dead_ring_fail, make logic at 759f4af).

6.12 The logic plant ran rings that do not exist
   The plant files, copied from model bench runs of 2026-12-21, extended
   every tuning line to the floor of vctrl, where band 0 ran at 26.1, 14.15
   and 49.55 GHz at tt, ss and ff. The held bench's ring at that end runs
   far slower, so the cases at the range ends ran against a ring that no
   cell gives. The plants are now written by make plant from the model and
   held benches of one commit, each band clamped at the held range ends,
   with a digest of the cells that make check compares. On the cells of
   d1e1973 band 0 reaches 12.90, 8.24 and 20.81 GHz, and the lock bands
   are 3, 0 and 7.

6.13 A slip storm won back within a period went unseen
   On the plant of make plant at tt, slip_every_16 fails two checks with the
   logic both before and after the repairs of notes 6.9 to 6.11: lock is
   declared 1784 cycles into the case, over windows that hold a slip that
   the case counts, and locked rises once while the slips go on. The new
   plant carries the one-shot's limit and five times the proportional pump
   current of the former one, so the kick wins about 0.4 ns of each
   injected cycle back within the period in which it is lost. The phase then
   moves by less than a period, and once the storm has moved the falling
   edges of fb_clk away from the rising reference edge no count that the
   logic takes differs. A lock rule that also bounds the phase of the
   feedback edge would catch it. It is not repaired, so the logic bench
   still runs on the former plants, where every case passes, and the move
   to the new plants stands on the pending list (logic_plant).

6.14 Rising feedback edges between falling reference edges
   A flip-flop toggled by each rising edge of fb_clk and sampled on the
   falling reference edge, with a slip flagged whenever two samples agree,
   was added beside the falling-edge count in a trial on the work of
   commit 49bd07d. On the tt plant of make plant no lock was then declared
   over a slipped window, but locked still rose once during the storm
   (high 25 % of its cycles), and in the registers case lock did not
   return within 16 windows of two slips (STATUS 0x05), so the trial was
   not kept (make logic, 2026-12-23).

7 Logic in the loop
-------------------

7.1 The Verilator build script wrote a nameless shared object
   ngspice's vlnggen script names its output after the first source that
   ends in .v, so for the .sv sources of pll_ctrl it wrote a file called
   .so in the run folder. bench/cosim.tcl renames it to pll_ctrl_cosim.so
   and fails when the build leaves no such file or reports an error.

7.2 The logic took its reset only at the first reference edge
   In the first co-simulation decks rst_n was low from time zero, and pd
   and hold stayed low until 2.06 ns, just after the first reference
   edge. The Verilated logic applies its asynchronous reset on the falling
   edge of rst_n and saw none before that clock edge. The deck now starts
   rst_n high and pulls it low at 0.5 ns.

7.3 The divider oscillator read a zero frequency at the first point
   The XSPICE oscillator that gives fb printed "Error: frequency 0 is not
   positive" at the first time point, where every node starts at zero,
   and the bench reads any "Error:" in a log as a failed run. Its table
   now starts at 1 Hz for 0 V, the floor the frequency source holds while
   the ring is stopped.

7.4 Time steps over 5 ps stall the kit flip-flops
   The co-simulation deck at tt (bench/decks/cosim_loop.sp) stopped with
   "Timestep too small" whenever a transistor edge fell in a long step: at
   62 ns on the bench's reference buffer with a 400 ps maximum step, and
   at the first feedback edge (near 133 ns) with 20 to 80 ps. The
   reference buffer of four devices alone stalled at maximum steps of 120
   and 400 ps and ran 15 us at 30, 60, 80, 100 and 150 ps, and the same
   buffer of level-1 devices ran at 400 ps. The enabled detector alone ran
   at 5 ps and stalled at 10 ps. Options did not help the buffer (trtol,
   chgtol, reltol, vntol, abstol, itl4, rshunt, gmin, KLU). Once one step
   fails, every shorter retry fails too, which fits the OSDI load starting
   each Newton iteration from the last solution vector, the failed iterate
   after a failed step. That cause is not proven. With trap, the first
   deck stalled at 14 ns on the reference buffer's input at a 20 ps
   maximum step, where gear ran on.
   The deck now runs gear with reltol 1e-4 and a 100 ps maximum step,
   which carried the search to 3.55 us, when the detector is enabled. A
   step limit cannot change within one ngspice transient, so while the
   detector is enabled two capacitors driven in quadrature, tied to
   nothing else, hold the steps short through the truncation error
   control. At 3 GHz (steps up to 8 ps) the full run stalled 20 ns after
   the enable, and a run enabled at 200 ns stalled 47 ns after it; at 6
   GHz (steps near 4 ps) the same run kept going through 200 ns of closed
   loop. A guard on the reference edges alone stalled 0.5 ns after such an
   edge.

7.5 The oscillator's start stalled the run
   With the plant parameters of the model bench (start-up 0.51 us), the
   co-simulation stopped with "Timestep too small" at 543 ns, the moment
   the behavioural ring started, where its frequency stepped from the
   floor to about 4 GHz in one point. The frequency now rises over 2 % of
   the start-up time, and a run of the same deck to 800 ns went through.

7.6 The reference-rate deck gave its bridges single nodes
   The first run of the reference-rate deck stopped before its transient
   with "Missing [, an array connection was expected", because adc_bridge
   and dac_bridge take vector ports and the feedback bridge and the bias
   ramp were written with bare nodes. Both now take bracketed vectors, and
   the next run locked (run_bench cosim tt on the work of commit 4da4145).

7.7 The co-simulation now runs at the reference rate
   The stalls of notes 7.4 and 7.5 came from 4 GHz ring edges and kit
   flip-flops carried through the search. The deck now holds the
   oscillator as a phase integrator whose output is the divided clock,
   with a behavioural detector, pumps, preset and bias start-up fitted to
   tests/cases/plant_tt.json, and runs 5.1 us at a 10 ps step in 14 CPU s.
   It locked 4.554 us after the reset's release in band 2, where the logic
   bench's plant gives 4.548 us in band 2 (signoff sim at commit 8c8c539,
   2026-12-22, and make cosim at 94ce0b7).

8 Routed logic
--------------

8.1 Routed picture drawn in black and white
   klayout's save_image_with_options takes monochrome as its last
   argument, and it was set. Layer colours given without an alpha byte
   drew nothing. The picture is now drawn in colour with 0xff alpha, from
   the flat routing layers only, so that no cell name covers the wires
   (make routed_png at 69c80d1).

8.2 Hold fault not caught with one repair left out
   With only the repair after the clock tree limited to setup, the flow's
   repair after global routing still buffered every hold path. The fault
   also skips that incremental repair, and the copy then read a hold slack
   of -0.1742 ns (flow bench on a copy of 7637a84 with the patch).

9 Lane distribution
-------------------

9.1 The far lane did not reach the rails at ss
   With a lane driver of 2 and 6 fins, the 105 um route to lane 3
   (2.56 kOhm and 23.8 fF at ss) left lane 3's inputs between 0.065 and
   0.47 V, and a seed failed with "edge at 1.587 ns is phase 6, expected
   phase 5" (run_bench lanes ss at 35a1181). The output stage now has 12
   fins. Alone, its far end swings from 0.04 to 0.60 V at ss, and every
   seed of run_bench lanes ss at 2a18a0c passed.

9.2 The routes' start transient entered the window
   At ss the ring settles from its first cycle, so the window opened 0.2 ns
   after the start clamps. The routes, started from the clamped pattern,
   put 7.66 ps on lane 3 without mismatch in the first cycle, 0.6 ps in the
   second and 0.05 ps in the third (run_bench lanes ss at 35a1181). The
   first check now comes 0.75 ns later, and seed 0 reads 0.039 ps
   (2a18a0c).

9.3 A trial ran a stale lane driver
   run_bench reads build/netlist/cells.spice, which only make netlist
   writes. A trial at ss after the lane driver was resized ran the old cell
   (0.731 mW in place of 0.905 mW). make lanes writes the netlist first; a
   direct call of scripts/run_bench.tcl does not.

9.4 The phase buffers' mismatch sets the lane spacing
   Over the spacing bench's 30 seeds at ss the phase buffer outputs read
   24.38 ps (seed 8) where the ring outputs read 1.214 ps, and lane 3 reads
   27.14 ps (seed 19) against the 3 ps of the stretch row lane_spacing
   (run_bench lanes ss at 2a18a0c). The phase buffers' 2-fin pairs and
   mirrors carry 10.6 mV of threshold sigma a device, where the delay
   cells carry 1.1 mV, and the row phase_spacing is taken at the ring
   outputs, so it does not see them.

9.5 Lanes bench over its CPU aim at ss
   The bench took 1704 CPU s at ss against about 1000 aimed (31 seeds in
   1664 s, run_bench lanes ss at 2a18a0c on a shared machine). The lanes
   circuit holds 599 devices against the spacing circuit's 391. tt and ff
   took 134 and 192 s.

9.6 Phase buffers sized for matching stalled the model and loop benches
   The offset of the phase buffer was worked out device by device in a
   standalone deck at ss (one sigma: 2.23 ps from each of Nb1 and Npb2,
   1.06 ps from each of Nb2, Npb1 and Ni2n, 3.67 ps in all), which puts
   the worst of 240 adjacent pairs near 22 ps, as measured. Three resizes
   were tried. The first, 128-fin pairs and mirrors with the delay cell's
   fixed load cut from 76 to 42 fF, ran the ring 10 % fast at tt and 18 %
   fast at ss. The second, 192-fin pairs and mirrors, 24-fin tails, 32-fin
   first inverters and 16-fin output inverters with a 41 fF load, read
   3.431 ps at lane 3 and 2.434 ps at the buffer outputs at ss (27.14 and
   24.38 ps before) with every ring, held and spacing figure met, but the
   model bench's start-up ring stopped with "Timestep too small" on
   xbias.amp_d at 1.08 ns and the loop bench's free run stalled on refin
   after the clamp release at 5 and 3 ps. The third, 128 fins with a
   54 fF load, held the ring within 3 % at tt and 2 % at ss but stalled
   the same free run. The old buffers with the new load, and either the
   new amplifiers or the new inverters alone, ran through, so the stall
   comes from the whole combination. At tt the second attempt drew about
   1.1 mW a buffer against 0.06 mW. The buffers stay at their earlier
   sizes (run_bench ring, lanes, spacing, held, model and loop on the
   work of commit 326e10f, 2026-12-22).

9.7 The buffers' gate load does not follow the load's corner factor
   The fixed MOM load scales with cfac and the added gate load of larger
   phase buffers does not, so no single trim of the fixed load keeps the
   ring's frequency at every corner. With 128-fin buffers, a 42 fF load
   ran fmax 10 % fast at tt and 18 % at ss, and a 54 fF load ran it 3 %
   slow at tt, 2 % fast at ss and 11 % slow at ff (run_bench ring at tt,
   ss and ff, 2026-12-22).

9.8 AC-coupled phase buffers left the lanes bench unfinished
   Each side of the buffer was AC-coupled (10 to 14 fF) into a 40-fin
   inverter held at its trip point by 70 to 200 kOhm, with 12-fin output
   stages and no cross-coupled pair (a weak pair raised the offset from 0.31
   to 0.42 ps). In a standalone deck of one buffer at ss, driven by a 0.3 V
   sine at 4 GHz into four lane drivers, the timing offset was 0.23 ps one
   sigma over 40 seeds (3.7 ps before) and the power 0.215 mW a buffer with
   its lane drivers at tt (0.088 mW before). Because the inverter's output
   reaches the rails, the loop sets the mean of the output and cuts a trip
   offset by only about 3, so the first stage needs its 40 fins. With 70
   kOhm the buffers loaded each ring node with 66 uS and cut the swing at
   the top of the ss window from 156 to 149 mV, and the ring bench failed
   with "fewer than two points of the band keep the swing" (run_bench ring
   ss, 2026-12-23); 200 kOhm held it at 153 mV or more. With the fixed load
   cut to 66 fF the lock vctrl at tt moved by 0.06 mV, at ff by 0.65 mV and
   at ss by 5.3 mV, 3.5 % fast (run_bench ring at tt, ss and ff against the
   cell of 4f1d355). A coupling capacitor charged at the clamped level
   starts 0.15 V off, so the spacing and lanes benches preset the coupled
   nodes at a share of their ring node's distance from the ring's mean; the
   stages still leave the pattern at their own times, and the feedback
   current over that first cycle left 3 ps at the buffer outputs at tt,
   decaying with the high-pass time constant. With 100 kOhm (0.6 ns at ss)
   and the window moved to 3 ns after the release, lanes tt read 0.049 ps
   at lane 3 (124.5 CPU s). At ss the operating point of the lanes circuit
   failed and every seed started from uic, seeds 1, 3 and 4 read 0.57,
   1.21 and 1.29 ps at lane 3 (0.45, 1.04 and 0.83 ps at the buffer
   outputs), and the bench stopped at seed 2 with "2 whole cycles, need 3"
   at lane 3, also with a 1.25 ns window (make lanes ss, 2026-12-23). The
   spacing, held, model and loop benches were not run on this cell, so the
   buffers, the fixed load and the benches stay as they were. A standalone
   run of the lane path also put about 0.5 ps one sigma on lane 3 from the
   lane drivers' own mismatch, which takes a large share of the 3 ps.

