* ----------------------------------------------------------------------------
* pump_filter.sp  charge pumps, loop filter and vctrl preset
* ----------------------------------------------------------------------------
.subckt pump_filter up upb dn dnb hold vctrl vbp vbn vdd vss

* ---- integral path ---------------------------------------------------------
xpump_i  up upb dn dnb vctrl vbn vdd vss charge_pump fins=1

* ---- proportional path -----------------------------------------------------
* Each request reaches pump_p through a one-shot, so a held request gives one
* bounded kick on vbp instead of a held offset that would stop the ring.
* pump_p has 56 fins, four times the former 14, as g_mB and C2 grew four
* times with the vbp buffer.
xshot_up up up_k upb_k vbn vdd vss one_shot
xshot_dn dn dn_k dnb_k vbn vdd vss one_shot
xpump_p  up_k upb_k dn_k dnb_k vbp vbn vdd vss charge_pump fins=56

* ---- filter and preset -----------------------------------------------------
xfilter  vctrl vbp vdd loop_filter
xpreset  hold vctrl vdd vss vctrl_preset

* ---- wire load -------------------------------------------------------------
Cw_up_k   up_k   vss 0.15f
Cw_upb_k  upb_k  vss 0.15f
Cw_dn_k   dn_k   vss 0.15f
Cw_dnb_k  dnb_k  vss 0.15f
.ends pump_filter
