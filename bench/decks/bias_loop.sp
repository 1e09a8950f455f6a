* ----------------------------------------------------------------------------
* bias_loop.sp  bias loop gain by double injection at vbn
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}
.include {{broken}}

* ---- sources ----------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vpd      pd       0  0
Vhold    hold     0  0
Vlo      lo       0  0
Vhi      hi       0  {vdd}
Vband0   band0    0  0
Vband1   band1    0  0
Vband2   band2    0  0
Vctrl    vctrl    0  0.4

* The break sits between the amplifier's output devices (vbn_drive) and every
* gate on vbn. Vinject carries the voltage run and Iinject the current run.
Vinject  vbn      vbn_drive  dc 0 ac 1
Iinject  0        vbn        dc 0 ac 0

* ---- circuit ----------------------------------------------------------------
* The ring rests at its balanced operating point, which loads vbn and vbp
* with its tails and loads as in saturation.
Xbias    vctrl vbn vbn_drive vbp pd vdd 0 replica_bias_broken
Xstart   vbn vbp pd vdd 0 bias_startup
Xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd 0 ring
Xpumps   lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter

* ---- analysis and saves -----------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
{{points}}
quit
.endc
.end
