* ----------------------------------------------------------------------------
* ring_held_dc.sp  bias and pump operating points of the held runs
* ----------------------------------------------------------------------------
* Each copy holds the bias generator and both pumps through pump_filter. A
* copy with its pulse held and vctrl free finds the end of the pump's output
* range; a copy with the pumps idle and vctrl forced gives a start point.
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
Vdd      vdd    0  {vdd}
Vpd      pd     0  0
Vhold    hold   0  0
Vlo      lo     0  0
Vhi      hi     0  {vdd}

* ---- circuit ----------------------------------------------------------------
.subckt held_bias up upb dn dnb vctrl vdd pd hold
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xpumps   up upb dn dnb hold vctrl vbp vbn vdd 0 pump_filter
Xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring
.ends held_bias

{{copies}}

* ---- analysis ---------------------------------------------------------------
.control
op
print all
quit
.endc
.end
