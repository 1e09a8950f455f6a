* ----------------------------------------------------------------------------
* ring_window.sp  replica and pump DC sweep for the tuning window
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vpd      pd       0  0
Vhold    hold     0  0
Vlo      lo       0  0
Vhi      hi       0  {vdd}
Vctrl    vctrl    0  0.4

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring

* Both loop pumps stay connected and idle, as the disabled detector leaves
* them, because pump_p's idle current moves vbp off the replica's output.
Xpumps   lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter

* integral pump copies, UP only and DN only, outputs held at vctrl
Xup      hi lo lo hi out_up   vbn vdd 0 charge_pump fins={{pump_i}}
Vup      out_up   vctrl 0
Xdown    lo hi hi lo out_down vbn vdd 0 charge_pump fins={{pump_i}}
Vdown    out_down vctrl 0

* ---- analysis and saves -----------------------------------------------------
* The sweep runs down and then up from a point inside every window, because
* the operating point far below the window does not always solve at ff.
.control
set wr_singlescale
set wr_vecnames
dc Vctrl {{middle}} {{start}} -{{step}}
wrdata {{wave_down}} v(xbias.replica) i(vup) i(vdown) v(vbn) v(vbp) v(xbias.amp_d) v(xbias.amp_s) v(xbias.rep_s) v(xbias.buf_s)
dc Vctrl {{middle}} {{stop}} {{step}}
wrdata {{wave_up}} v(xbias.replica) i(vup) i(vdown) v(vbn) v(vbp) v(xbias.amp_d) v(xbias.amp_s) v(xbias.rep_s) v(xbias.buf_s)
quit
.endc
.end
