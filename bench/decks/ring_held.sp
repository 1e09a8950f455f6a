* ----------------------------------------------------------------------------
* ring_held.sp  loaded ring with UP or DN held through both pumps
* ----------------------------------------------------------------------------
* The bench runs this deck in stages through ngspice's pipe mode, so it holds
* no control block; the transient stops early once the count is taken.
.include {{header}}
.include {{netlist}}
{{kit}}
.include {{ring}}
.include {{divider}}
.include {{pumps}}
.include {{loaded}}

* ---- options ----------------------------------------------------------------
.option method=trap xmu=0.4

* ---- sources ----------------------------------------------------------------
* The held pulse comes from sources with 20 ps edges, asserted after 100 ps.
Vdd      vdd    0  {vdd}
Vddl     vddl   0  {vdd}
Vpd      pd     0  0
Vhold    hold   0  0
Vband0   band0  0  {{band0}}
Vband1   band1  0  {{band1}}
Vband2   band2  0  {{band2}}
Vup      up     0  {{up}}
Vupb     upb    0  {{upb}}
Vdn      dn     0  {{dn}}
Vdnb     dnb    0  {{dnb}}

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xpumps   up upb dn dnb hold vctrl vbp vbn vdd 0 pump_filter
Xload    p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_loaded_core

* ---- start ------------------------------------------------------------------
{{ic}}

* ---- analysis and saves -----------------------------------------------------
.save v(clk) v(fb) v(p0) v(n0) v(vctrl) v(vbp)
.tran 1p {{stop}} 0 {{step}} uic
.end
