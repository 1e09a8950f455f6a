* pump cell for the plant generator test
.subckt pump_filter up upb dn dnb hold vctrl vbp vbn vdd vss
xpump_i  up upb dn dnb vctrl vbn vdd vss charge_pump fins=2
xpump_p  up upb dn dnb vbp   vbn vdd vss charge_pump fins=20
.ends pump_filter
