* ----------------------------------------------------------------------------
* ring_gmb.sp  output conductance of the vbp buffer
* ----------------------------------------------------------------------------
* g_mB is the conductance the proportional pump sees on vbp, from two DC
* points with 1 uA drawn from and pushed into vbp.
.include {{header}}
.include {{netlist}}
.include {{ring}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
Vdd      vdd    0  {vdd}
Vpd      pd     0  0
Vctrl    vctrl  0  {{vctrl}}
Iprobe   vbp    0  0

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring

* ---- analysis ---------------------------------------------------------------
.control
dc Iprobe -1u 1u 2u
let gmb = 2u / (v(vbp)[0] - v(vbp)[1])
echo "gmb = $&gmb"
quit
.endc
.end
