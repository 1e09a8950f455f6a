* ----------------------------------------------------------------------------
* loop_ring_point.sp  loaded ring at one vctrl, loop bench band search
* ----------------------------------------------------------------------------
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

* ---- start ------------------------------------------------------------------
* The ring and its bias have no reliable operating point, so the run starts
* from the DC bias of the window sweep, the ring in its own mode.
{{ic}}

* ---- analysis and saves -----------------------------------------------------
.tran 1p {{stop}} 0 {{step}} uic
.control
run
{{stop_lines}}
wrdata {{wave}} v(p0) v(n0)
quit
.endc
.end
