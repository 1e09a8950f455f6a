* ----------------------------------------------------------------------------
* lanes.sp  loaded ring and lane distribution with device mismatch
* ----------------------------------------------------------------------------
.include {{header}}
.include {{circuit}}

* ---- options ----------------------------------------------------------------
* xmu below 0.5 as in the ring bench, whose plain trap runs stalled
.option method=trap xmu=0.4
* Gmin stepping fails on the clamped ring and costs four to six seconds before
* source stepping converges.
.option gminsteps=0

* ---- sources ----------------------------------------------------------------
Vdd      vdd    0  {vdd}
Vddl     vddl   0  {vdd}
Vlane    vlane  0  {vdd}
Vpd      pd     0  0
Vband0   band0  0  {{band0}}
Vband1   band1  0  {{band1}}
Vband2   band2  0  {{band2}}
Vctrl    vctrl  0  {{vctrl}}

* ---- circuit ----------------------------------------------------------------
Xlanes p0 n0 p1 n1 p2 n2 p3 n3 vctrl vbn vbp pd band0 band1 band2 vdd vddl vlane
+ near0 near1 near2 near3 near4 near5 near6 near7
+ far0 far1 far2 far3 far4 far5 far6 far7 {{top}}

* ---- start clamps ------------------------------------------------------------
{{clamp}}
{{ic}}

* ---- analysis and saves -----------------------------------------------------
.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(vbn) v(vbp) v(xlanes.xbias.replica)
.save v(near0) v(near1) v(near2) v(near3) v(near4) v(near5) v(near6) v(near7)
.save v(far0) v(far1) v(far2) v(far3) v(far4) v(far5) v(far6) v(far7) i(vlane)
.save v(xlanes.ph0) v(xlanes.ph1) v(xlanes.ph2) v(xlanes.ph3) v(xlanes.ph4) v(xlanes.ph5) v(xlanes.ph6)
+ v(xlanes.ph7)
.tran 1p {{stop}} 0 {{step}}{{uic}}
{{control}}
.end
