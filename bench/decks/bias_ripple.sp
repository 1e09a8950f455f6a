* ----------------------------------------------------------------------------
* bias_ripple.sp  loaded ring on its bias with ripple on vdd
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
{{kit}}
.include {{ring}}
.include {{divider}}
.include {{loaded}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
.option method=trap xmu=0.4

* ---- sources ----------------------------------------------------------------
* The ripple starts once the clamps are open; vctrl rides on vdd.
Vdd      vdd    0    dc {vdd} sin({vdd} {{amplitude}} {{ripple}} {{onset}})
Vpd      pd     0    0
Vhold    hold   0    0
Vlo      lo     0    0
Vhi      hi     vdd  0
Vband0   band0  0    {{band0}}
Vband1   band1  0    {{band1}}
Vband2   band2  0    {{band2}}
Vctrl    vctrl  vdd  {{offset}}

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xcore    p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_loaded_core
Xpumps   lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter

* ---- clamp start ------------------------------------------------------------
{{clamps}}
{{ic}}

* ---- analysis and saves -----------------------------------------------------
.save v(p0) v(n0) v(vctrl) v(vbn) v(vbp) v(xbias.replica)
.tran 1p {{stop}} 0 {{step}} uic
.control
{{release}}
resume
{{stop_lines}}
wrdata {{wave}} v(p0) v(n0)
quit
.endc
.end
