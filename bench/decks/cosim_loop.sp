* ----------------------------------------------------------------------------
* cosim_loop.sp  pll_ctrl in d_cosim on a reference-rate loop
* ----------------------------------------------------------------------------

* Loop figures fitted at tt: {{source}}

* ---- supply and reference --------------------------------------------------
Vdd      vdd      0  {{vdd}}
Vss      vss      0  0
Vref     refsrc   0  pulse(0 {{vdd}} {{ref_delay}} 20p 20p 1.98n 4n)
Rref     refsrc   ref  50
Cref     ref      0  1.15f

* ---- reset ------------------------------------------------------------------
* rst_n falls once just after the start, because the logic's asynchronous
* reset acts on that edge and not on a level held from time zero.
Vrst     rst      0  pwl(0 {{vdd}} 0.5n {{vdd}} 0.52n 0 {{release}} 0 {{release_end}} {{vdd}})

* ---- bridges ------------------------------------------------------------------
* An adc_bridge switches at the first time point past its threshold, so the
* 10 ps maximum step bounds the error of every edge the logic and detector see.
.model   half     adc_bridge (in_low={{half}} in_high={{half}} rise_delay=1p fall_delay=1p)
.model   middle   adc_bridge (in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model   drive    dac_bridge (out_low=0 out_high={{vdd}} out_undef={{half}} input_load=1f t_rise=5p t_fall=5p)

Aclock   [ref rst] [ref_d rst_d] half
Afeed    [wave] [fb_d] middle
Abus     [vss vss vss vss vss vss vss vss vss vss vss vss vss]
+        [addr2_d addr1_d addr0_d wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d write_d read_d] half

* ---- control logic ----------------------------------------------------------
* One input and one output vector, first node the most significant bit.
* Inputs: ref_clk, fb_clk, rst_n, addr[2:0], wdata[7:0], write, read.
* Outputs: pd, hold, pfd_en, band[2:0], locked, band_fail.
.model   logic    d_cosim    (simulation="{{library}}" delay={{logic_delay}})
Actrl    [ref_d fb_d rst_d addr2_d addr1_d addr0_d wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d write_d read_d]
+        [pd_d hold_d en_d band2_d band1_d band0_d locked_d fail_d] logic
Aout     [pd_d hold_d en_d band2_d band1_d band0_d locked_d fail_d]
+        [pd hold en band2 band1 band0 locked band_fail] drive

* ---- bias start-up ----------------------------------------------------------
* The ring and pumps start the fitted start-up time after pd falls.
.model   startup  d_inverter (rise_delay={{startup}} fall_delay=1p)
.model   ramp     dac_bridge (out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=1n t_fall=5p)
Abias    pd_d bias_d startup
Aramp    [bias_d] [bias_on] ramp

* ---- detector ---------------------------------------------------------------
* Reset PFD. UP and DN reach the pumps the detector delay after their edges,
* and both clear the reset pulse after the later one.
.model   capture  d_dff      (clk_delay={{clock_delay}} reset_delay={{reset_delay}} set_delay=1p
+                             rise_delay=1p fall_delay=1p ic=0)
.model   both     d_and      (rise_delay=1p fall_delay=1p)
.model   either   d_or       (rise_delay=1p fall_delay=1p)
.model   invert   d_inverter (rise_delay=1p fall_delay=1p)
.model   high     d_pullup   (load=0)
Aone     one      high
Aenable  en_d     off_d      invert
Aup      one ref_d NULL clear_d up_d NULL capture
Adown    one fb_d  NULL clear_d dn_d NULL capture
Aboth    [up_d dn_d]  both_d  both
Aclear   [both_d off_d] clear_d either
Apump    [up_d dn_d]  [up dn] drive

* ---- pumps and filter -------------------------------------------------------
* UP draws charge from C1 and from the offset node, since a lower vctrl
* speeds the ring. The offset node stands for vbp less its buffered vctrl,
* relaxing through g_mB on C2, which sets the proportional zero.
Bint     0        vctrl   i = {{icp1}} * (v(dn) - v(up)) / {{vdd}} * v(bias_on)
Bprop    0        offset  i = {{icp2}} * (v(dn) - v(up)) / {{vdd}} * v(bias_on)
C1       vctrl    0  {{c1}}
C2       offset   0  {{c2}}
Rgmb     offset   0  {{rgmb}}

* ---- preset -----------------------------------------------------------------
* A tap of the fitted preset voltage and Thevenin resistance, switched by hold.
Btap     0        vctrl   i = ({{preset}} - v(vctrl)) / {{tap}} * min(max(v(hold) / {{vdd}}, 0), 1)

* ---- oscillator -------------------------------------------------------------
* The ring is a phase integrator whose output is the divided clock, so no
* ring edge is simulated. Its frequency is the band's line through the
* 4.0 GHz point with slope K_v, plus K_p times the offset; during a band
* change the two codes' lines are blended.
Bcode    code     0  v = (4 * v(band2) + 2 * v(band1) + v(band0)) / {{vdd}}
Bclamp   vclamp   0  v = min(max(v(vctrl), {{vmin}}), {{vmax}})
{{lines}}
Bfreq    freq     0  v = max(v(bias_on) * ({{sum}}), 0)
* phase in divider cycles: freq in GHz drives 1 nF
Bphase   0        phase  i = v(freq) / {{n}}
Cphase   phase    0  1n
Bwave    wave     0  v = sin(6.283185307 * v(phase))

* ---- options ----------------------------------------------------------------
* Gear damps the reference node, whose time constant lies far below the step.
* The divided clock starts low, a quarter cycle before its first rising edge.
.option method=gear
.ic v(phase)=0.75 v(vctrl)=0 v(offset)=0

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

* ---- settled loop, for the log only
if locked_then > {{half}}
  meas tran vctrl_end avg v(vctrl) from=$&held_from to=$&stop_run
  meas tran freq_end avg v(freq) from=$&held_from to=$&stop_run
  meas tran ref_last when v(ref)={{half}} rise=last
  meas tran fb_last when v(wave)=0 rise=last
  let error_ps = (fb_last - ref_last) * 1e12
  echo "settled: vctrl $&vctrl_end V, ring $&freq_end GHz, last feedback edge $&error_ps ps after the reference"
end
rusage time traniter tranpoints
quit
.endc
.end
