* ----------------------------------------------------------------------------
* pump_filter.sp  charge pumps, loop filter and vctrl preset
* ----------------------------------------------------------------------------
.subckt pump_filter up upb dn dnb hold vctrl vbp vbn vdd vss
xpump_i  up upb dn dnb vctrl vbn vdd vss charge_pump fins=1
xpump_p  up upb dn dnb vbp   vbn vdd vss charge_pump fins=16
xfilter  vctrl vbp vss loop_filter
xpreset  hold vctrl vdd vss vctrl_preset
.ends pump_filter
