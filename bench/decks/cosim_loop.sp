* ----------------------------------------------------------------------------
* cosim_loop.sp  pll_ctrl in d_cosim on the behavioural loop
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{vco}}
.include {{pump}}

* Loop figures fitted at tt: {{source}}

* ---- supplies ---------------------------------------------------------------
* The run starts from zero on every node but the supplies, so its first step
* lifts vctrl and vbp to vdd through C1 and C2, as at power-up.
Vdd      vdd      0  {vdd}
Vbench   vbench   0  {vdd}
Vss      vss      0  0

* ---- reference, 20 ps edges through a source resistance and a buffer ---------
* A kit buffer or a larger source resistance stalls the time step, so the
* reference comes through 50 Ohm into two inverters on the bench supply.
Vref     refsrc   0  pulse(0 {vdd} {{ref_delay}} 20p 20p 1.98n 4n)
Rref     refsrc   refin  {50*rfac}
Nrefa_n  refmid   refin  vss    vss    nmos_lvt l=20n nfin=2
Nrefa_p  refmid   refin  vbench vbench pmos_lvt l=20n nfin=2
Nrefb_n  ref      refmid vss    vss    nmos_lvt l=20n nfin=4
Nrefb_p  ref      refmid vbench vbench pmos_lvt l=20n nfin=4

* ---- reset ------------------------------------------------------------------
* rst_n falls once just after the start, because the logic's asynchronous
* reset acts on that edge and not on a level held from time zero.
Vrst     rst      0  pwl(0 {vdd} 0.5n {vdd} 0.52n 0 {{release}} 0 {{release_end}} {vdd})

* ---- control logic ----------------------------------------------------------
* Inputs from the first node on: ref_clk, fb_clk, rst_n, addr[2:0],
* wdata[7:0], write, read. Outputs: pd, hold, pfd_en, band[2:0], locked,
* band_fail. The register bus is tied idle.
.model   half     adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model   logic    d_cosim    (simulation="{{library}}" delay={{logic_delay}})
.model   drive    dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)

Aclock   [ref fb rst] [ref_d fb_d rst_d] half
Abus     [vss vss vss vss vss vss vss vss vss vss vss vss vss]
+        [addr2_d addr1_d addr0_d wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d write_d read_d] half
Actrl    [ref_d fb_d rst_d addr2_d addr1_d addr0_d wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d write_d read_d]
+        [pd_d hold_d en_d band2_d band1_d band0_d locked_d fail_d] logic
Adrive   [pd_d hold_d en_d band2_d band1_d band0_d locked_d fail_d]
+        [pd hold en band2 band1 band0 locked band_fail] drive

* ---- loop -------------------------------------------------------------------
Xpfd     ref fb en up upb dn dnb vdd vss pfd
Xpump_i  up upb dn dnb vctrl vbn vdd vss pump_beh icp={{icp1}}
Xpump_p  up upb dn dnb vbp   vbn vdd vss pump_beh icp={{icp2}}
Rvbn     vbn      vss  1g
C1       vctrl    vdd  {{{c1}}*cfac}
C2       vbp      vdd  {{{c2}}*cfac}
Xvco     vctrl vbp band0 band1 band2 pd fb vdd vss vco_bands
{{tuning}}

* ---- preset -----------------------------------------------------------------
* A tap of the fitted preset voltage and Thevenin resistance, switched by hold.
Btap     vss      vctrl  i = ({{preset}} - v(vctrl)) / ({{tap}}*rfac) * min(max(v(hold)/v(vdd), 0), 1)

* ---- wire load --------------------------------------------------------------
Cw_refin  refin   vss  0.15f
Cw_refmid refmid  vss  0.15f
Cw_ref    ref     vss  0.15f
Cw_fb     fb      vss  0.15f
Cw_up     up      vss  0.15f
Cw_upb    upb     vss  0.15f
Cw_dn     dn      vss  0.15f
Cw_dnb    dnb     vss  0.15f
Cw_pd     pd      vss  0.15f
Cw_hold   hold    vss  0.15f
Cw_en     en      vss  0.15f
Cw_band0  band0   vss  0.15f
Cw_band1  band1   vss  0.15f
Cw_band2  band2   vss  0.15f

* ---- options ----------------------------------------------------------------
* Gear with a tight reltol, because trapezoidal steps of 20 ps and more ring
* on the reference buffer behind its source resistance, and a kit flip-flop
* whose Newton iteration fails once at a long step does not recover. The
* oscillator is a phase integral, which gear does not damp.
.option method=gear reltol=1e-4

* ---- step guard ---------------------------------------------------------------
* While the detector is enabled, two capacitors driven in quadrature at
* {{guard}} Hz hold every time step near 4 ps through the truncation error
* control, since the detector's flip-flops fail at longer steps. The search
* before it runs at the maximum step. The guard connects to nothing else.
Bguard_s guard_s  0  v = min(max(v(en)/v(vdd), 0), 1) * sin(6.283185307*{{guard}}*time)
Bguard_c guard_c  0  v = min(max(v(en)/v(vdd), 0), 1) * cos(6.283185307*{{guard}}*time)
Cguard_s guard_s  0  1p
Cguard_c guard_c  0  1p

* ---- run until lock, then a few windows -------------------------------------
* The first stop comes when locked or band_fail rises, or at the time limit.
* After a lock the run resumes for the set time and stops again.
.control
stop when v(locked) > {{half}}
stop when v(band_fail) > {{half}}
tran {{step}} {{limit}} 0 {{max_step}} uic
let last = length(time) - 1
let locked_then = v(locked)[last]
if locked_then > {{half}}
  delete all
  let planned = time[last] + {{after}}
  echo "figure planned = $&planned"
  stop when time > $&planned
  resume
end
let last = length(time) - 1
let stop_run = time[last]
echo "stop_run = $&stop_run"
meas tran release_at when v(rst)={{half}} rise=1
echo "figure release_at = $&release_at"
meas tran fail_max max v(band_fail)
echo "figure fail_max = $&fail_max"

* ---- lock held to the end, band code from the lock on
if locked_then > {{half}}
  meas tran locked_at when v(locked)={{half}} rise=1
  let held_from = locked_at + 50p
  meas tran locked_min min v(locked) from=$&held_from to=$&stop_run
  meas tran band2_min min v(band2) from=$&held_from to=$&stop_run
  meas tran band2_max max v(band2) from=$&held_from to=$&stop_run
  meas tran band1_min min v(band1) from=$&held_from to=$&stop_run
  meas tran band1_max max v(band1) from=$&held_from to=$&stop_run
  meas tran band0_min min v(band0) from=$&held_from to=$&stop_run
  meas tran band0_max max v(band0) from=$&held_from to=$&stop_run
  echo "figure locked_at = $&locked_at"
  echo "figure locked_min = $&locked_min"
  echo "figure band2_min = $&band2_min"
  echo "figure band2_max = $&band2_max"
  echo "figure band1_min = $&band1_min"
  echo "figure band1_max = $&band1_max"
  echo "figure band0_min = $&band0_min"
  echo "figure band0_max = $&band0_max"
end
rusage time traniter tranpoints

* ---- waveform
set wr_vecnames
wrdata {{wave}} v(vctrl)
quit
.endc
.end
