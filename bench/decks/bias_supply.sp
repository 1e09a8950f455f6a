* ----------------------------------------------------------------------------
* bias_supply.sp  bias levels and their supply response at 25 MHz
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}

* ---- sources ----------------------------------------------------------------
* vctrl rides on vdd, as C1 returned to vdd holds it above the loop bandwidth.
Vdd      vdd      0    dc {vdd} ac 1
Vpd      pd       0    0
Vhold    hold     0    0
Vlo      lo       0    0
Vhi      hi       vdd  0
Vband0   band0    0    0
Vband1   band1    0    0
Vband2   band2    0    0
Vctrl    vctrl    vdd  -0.3

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd 0 ring
Xpumps   lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter

* ---- analysis and saves -----------------------------------------------------
.control
{{points}}
quit
.endc
.end
