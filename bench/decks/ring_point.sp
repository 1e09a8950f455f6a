* ----------------------------------------------------------------------------
* ring_point.sp  loaded ring at one vctrl in one band
* ----------------------------------------------------------------------------
* The bench runs this deck in stages through ngspice's pipe mode: the clamps
* hold the ring until their release, then the run goes on until its last two
* cycles agree.
.include {{header}}
.include {{netlist}}
{{kit}}
.include {{ring}}
.include {{divider}}
.include {{loaded}}

* ---- options ----------------------------------------------------------------
* Plain trap stalls on a tiny time step in some runs; a little damping
* (xmu below 0.5) lets them through.
.option method=trap xmu=0.4

* ---- sources ----------------------------------------------------------------
Vdd      vdd    0  {vdd}
Vddl     vddl   0  {vdd}
Vpd      pd     0  0
Vband0   band0  0  {{band0}}
Vband1   band1  0  {{band1}}
Vband2   band2  0  {{band2}}
Vctrl    vctrl  0  {{vctrl}}

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xload    p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd vddl ring_loaded

* ---- clamp start --------------------------------------------------------------
{{clamps}}
{{ic}}

* ---- analysis and saves -----------------------------------------------------
.save v(p0) v(n0) v(vctrl) v(xbias.replica) v(vbp) v(vbn)
.tran 1p {{stop}} 0 {{step}} uic
.end
