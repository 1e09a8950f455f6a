* ----------------------------------------------------------------------------
* blocks_node.sp  admittance of vctrl and vbp at one vctrl
* ----------------------------------------------------------------------------
* The ring sits at its balanced DC point, where it loads vbp with the gates of
* its biased loads; below the ring frequency that point is stable.
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vpd       pd        0  0
Vhold     hold      0  0
Vlo       lo        0  0
Vhi       hi        0  {vdd}
Vctrl     vctrl     0  dc {{vctrl}} ac 1
Iprobe    0 vbp        dc 0 ac 0

* ---- circuit ----------------------------------------------------------------
Xbias     vctrl vbn vbp pd vdd 0 replica_bias
Xstart    vbn vbp pd vdd 0 bias_startup
Xring     p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring
Xpumps    lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter

* ---- analysis and saves -----------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
ac dec 5 1meg 100meg
let yctrl = -i(vctrl)
wrdata {{wave_ctrl}} yctrl
alter vctrl acmag = 0
alter iprobe acmag = 1
ac dec 5 1meg 100meg
let yvbp = 1 / v(vbp)
wrdata {{wave_vbp}} yvbp
quit
.endc
.end
