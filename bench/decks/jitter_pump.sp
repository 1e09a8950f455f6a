* ----------------------------------------------------------------------------
* jitter_pump.sp  pump output noise, idle and with UP and DN on
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}

* ---- options ----------------------------------------------------------------
* ngspice runs no .noise with KLU, so the Sparse solver is named.
.option sparse

* ---- sources ----------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vlo      lo       0  0
Vhi      hi       0  {vdd}
Vbn      vbn      0  dc {{vbn}} ac 1

* ---- pumps ------------------------------------------------------------------
* Requests come straight from the rails, so only the pumps' own devices
* make noise. Each output is held at its loop node through the sense.
Xi_idle  lo hi lo hi out_i_idle  vbn vdd 0 charge_pump fins={{pump_i}}
Xi_both  hi lo hi lo out_i_both  vbn vdd 0 charge_pump fins={{pump_i}}
Xp_idle  lo hi lo hi out_p_idle  vbn vdd 0 charge_pump fins={{pump_p}}
Xp_both  hi lo hi lo out_p_both  vbn vdd 0 charge_pump fins={{pump_p}}
Vi_idle  out_i_idle  sense  {{vctrl}}
Vi_both  out_i_both  sense  {{vctrl}}
Vp_idle  out_p_idle  sense  {{vbp}}
Vp_both  out_p_both  sense  {{vbp}}

* ---- sense --------------------------------------------------------------------
Vsense   sense    0      0
Hsense   out      0      Vsense 1

* ---- analysis and saves -----------------------------------------------------
.control
set filetype=ascii
noise v(out) Vbn dec {{decade}} {{low}} {{high}} 1
setplot noise1
write {{raw}}
quit
.endc
.end
