* ----------------------------------------------------------------------------
* loop_preset.sp  vctrl held at the preset tap
* ----------------------------------------------------------------------------
* hold is high and the pumps idle, as during the band search, so vctrl
* settles where the search counts the ring.
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
Vdd      vdd    0  {vdd}
Vpd      pd     0  0
Vhold    hold   0  {vdd}
Vlo      lo     0  0
Vhi      hi     0  {vdd}

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xpumps   lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter
Xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring

* ---- analysis ---------------------------------------------------------------
.control
op
echo "vpreset = $&v(vctrl)"
quit
.endc
.end
