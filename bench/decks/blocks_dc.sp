* ----------------------------------------------------------------------------
* blocks_dc.sp  pump currents and vbp conductance over vctrl
* ----------------------------------------------------------------------------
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

* ---- bias as the loop places it -----------------------------------------------
Xbias     vctrl vbn vbp pd vdd 0 replica_bias
Xstart    vbn vbp pd vdd 0 bias_startup
Xring     p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring
Xpumps    lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter

* ---- pump copies, UP only and DN only, outputs held at vctrl --------------------
* pump_p's copies sit at vctrl too, which the replica holds within 10 mV of
* vbp across the window.
Xi_up     hi lo lo hi out_i_up vbn vdd 0 charge_pump fins={{pump_i}}
Vi_up     out_i_up  vctrl 0
Xi_dn     lo hi hi lo out_i_dn vbn vdd 0 charge_pump fins={{pump_i}}
Vi_dn     out_i_dn  vctrl 0
Xp_up     hi lo lo hi out_p_up vbn vdd 0 charge_pump fins={{pump_p}}
Vp_up     out_p_up  vctrl 0
Xp_dn     lo hi hi lo out_p_dn vbn vdd 0 charge_pump fins={{pump_p}}
Vp_dn     out_p_dn  vctrl 0

* ---- vbp conductance --------------------------------------------------------------
* Two more bias copies, each with the idle pumps on its vbp, one with the
* probe current drawn from vbp and one with it pushed in.
Xbias_sink  vctrl vbn_sink vbp_sink pd vdd 0 replica_bias
Xstart_sink vbn_sink vbp_sink pd vdd 0 bias_startup
Xpumps_sink lo hi lo hi hold vctrl vbp_sink vbn_sink vdd 0 pump_filter
Isink       vbp_sink 0 {{probe}}
Xbias_push  vctrl vbn_push vbp_push pd vdd 0 replica_bias
Xstart_push vbn_push vbp_push pd vdd 0 bias_startup
Xpumps_push lo hi lo hi hold vctrl vbp_push vbn_push vdd 0 pump_filter
Ipush       0 vbp_push {{probe}}

* ---- analysis and saves -----------------------------------------------------
.control
dc Vctrl {{start}} {{stop}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata {{wave}} i(vi_up) i(vi_dn) i(vp_up) i(vp_dn) v(vbp_sink) v(vbp_push)
quit
.endc
.end
