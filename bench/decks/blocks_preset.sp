* ----------------------------------------------------------------------------
* blocks_preset.sp  vctrl preset with hold high, against a forced vctrl
* ----------------------------------------------------------------------------
* The pumps stay connected and idle, so their idle current moves the preset
* as it does in the loop.
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vpd       pd        0  0
Vhold     hold      0  {vdd}
Vlo       lo        0  0
Vhi       hi        0  {vdd}
Vctrl     vctrl     0  0.4

* ---- circuit ----------------------------------------------------------------
Xbias     vctrl vbn vbp pd vdd 0 replica_bias
Xstart    vbn vbp pd vdd 0 bias_startup
Xring     p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring
Xpumps    lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter

* ---- analysis and saves -----------------------------------------------------
.control
dc Vctrl {{start}} {{stop}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata {{wave}} i(vctrl)
quit
.endc
.end
