* ----------------------------------------------------------------------------
* pump_driven.sp  charge pump with detector-sized input drivers
* ----------------------------------------------------------------------------
* Each pump input comes from an inverter sized as the detector's output stage
* (2 fins), so the pump sees that source impedance and its edges. The inputs
* of this block are the inverters' inputs, so a low input asserts its line.
.subckt pump_driven up_in upb_in dn_in dnb_in out vbn vdd vsupply params: fins=1

* ---- drivers ---------------------------------------------------------------
Nup_n    up    up_in   0    0    nmos_lvt l=20n nfin=2  $ as the detector's output stage
Nup_p    up    up_in   vdd  vdd  pmos_lvt l=20n nfin=2  $ as Nup_n
Nupb_n   upb   upb_in  0    0    nmos_lvt l=20n nfin=2  $ as Nup_n
Nupb_p   upb   upb_in  vdd  vdd  pmos_lvt l=20n nfin=2  $ as Nup_n
Ndn_n    dn    dn_in   0    0    nmos_lvt l=20n nfin=2  $ as Nup_n
Ndn_p    dn    dn_in   vdd  vdd  pmos_lvt l=20n nfin=2  $ as Nup_n
Ndnb_n   dnb   dnb_in  0    0    nmos_lvt l=20n nfin=2  $ as Nup_n
Ndnb_p   dnb   dnb_in  vdd  vdd  pmos_lvt l=20n nfin=2  $ as Nup_n

* ---- pump ------------------------------------------------------------------
Xpump    up upb dn dnb out vbn vsupply 0 charge_pump fins={fins}

* ---- wire load -------------------------------------------------------------
Cw_up    up    0 0.15f
Cw_upb   upb   0 0.15f
Cw_dn    dn    0 0.15f
Cw_dnb   dnb   0 0.15f
.ends pump_driven
