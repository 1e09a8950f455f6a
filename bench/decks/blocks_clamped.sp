* ----------------------------------------------------------------------------
* blocks_clamped.sp  ring on its replica bias from a clamped start
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{near}}

* ---- options ----------------------------------------------------------------
* Plain trap stalls on a tiny time step in some runs; a little damping
* (xmu below 0.5) lets them through.
.option method=trap xmu=0.4

* ---- sources ----------------------------------------------------------------
Vdd      vdd    0  {vdd}
Vpd      pd     0  0
Vband0   band0  0  {{band0}}
Vband1   band1  0  {{band1}}
Vband2   band2  0  {{band2}}
Vctrl    vctrl  0  {{vctrl}}

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xnear    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd ring_near

* ---- clamped start ----------------------------------------------------------
{{clamp}}
{{nodeset}}

* ---- analysis ---------------------------------------------------------------
* The bench runs the transient in a session: it opens the clamps, runs on
* until the ring is steady and saves the waves.
.tran 1p {{stop}} 0 {{step}}
.end
