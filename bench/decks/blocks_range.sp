* ----------------------------------------------------------------------------
* blocks_range.sp  held pump currents over the whole vctrl range
* ----------------------------------------------------------------------------
* Copies of the integral pump with UP held and with DN held, outputs on the
* swept vctrl, beside the loop's own idle pumps. The pump's output range ends
* where its held current fades.
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vpd       pd        0  0
Vhold     hold      0  0
Vlo       lo        0  0
Vhi       hi        0  {vdd}
Vctrl     vctrl     0  0.4

* ---- circuit ----------------------------------------------------------------
Xbias     vctrl vbn vbp pd vdd 0 replica_bias
Xstart    vbn vbp pd vdd 0 bias_startup
Xring     p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring
Xpumps    lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter

* ---- held pump copies -------------------------------------------------------------
Xi_up     hi lo lo hi out_up vbn vdd 0 charge_pump fins={{pump_i}}
Vi_up     out_up    vctrl 0
Xi_dn     lo hi hi lo out_dn vbn vdd 0 charge_pump fins={{pump_i}}
Vi_dn     out_dn    vctrl 0

* ---- analysis and saves -----------------------------------------------------
.control
dc Vctrl {{start}} {{stop}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata {{wave}} i(vi_up) i(vi_dn)
quit
.endc
.end
