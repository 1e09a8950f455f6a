* ----------------------------------------------------------------------------
* jitter_isf.sp  charge kicks on one of two loaded rings
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}
.include {{near}}

* ---- options ----------------------------------------------------------------
* A little damping (xmu below 0.5) lets plain trap through the fast ring
* nodes. Both copies share every time step, so its effect cancels in the
* phase difference.
.option method=trap xmu=0.4

* ---- sources ----------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vpd      pd       0  0
Vlo      lo       0  0
Vhi      hi       0  {vdd}
Vctrl    vctrl    0  {{vctrl}}
Vband0   band0    0  {{band0}}
Vband1   band1    0  {{band1}}
Vband2   band2    0  {{band2}}

* ---- bias and idle pumps ------------------------------------------------------
* Both rings hang on one bias, so they run at exactly one frequency and any
* phase difference comes from the kicks.
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xpumps   lo hi lo hi lo vctrl vbp vbn vdd 0 pump_filter

* ---- reference ring and kicked ring ------------------------------------------
* Each ring carries the phase buffers and converters that its nodes drive.
* The divider and the lane stand-ins behind them do not reach the ring nodes,
* and with the divider in place the clamped start has no operating point.
Xu       pu0 nu0 pu1 nu1 pu2 nu2 pu3 nu3 vbn vbp band0 band1 band2 vdd ring_near
Xk       pk0 nk0 pk1 nk1 pk2 nk2 pk3 nk3 vbn vbp band0 band1 band2 vdd ring_near

* charge kicks into pk0
Ikick    0 pk0 PWL({{kicks}})

* ---- clamped start ----------------------------------------------------------
{{clamp}}
{{nodeset}}

* ---- analysis and saves -----------------------------------------------------
.tran {{step}} {{stop}} 0 {{step}}
.control
{{run}}
{{stop_lines}}
set wr_vecnames
wrdata {{wave}} v(pu0) v(nu0) v(pu2) v(nu2) v(pu3) v(nu3) v(pk0) v(nk0) v(pk2) v(nk2) v(vbn) v(vbp)
quit
.endc
.end
