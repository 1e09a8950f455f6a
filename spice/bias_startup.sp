* ----------------------------------------------------------------------------
* bias_startup.sp  start-up injector for the ring bias
* ----------------------------------------------------------------------------
.subckt bias_startup vbn vbp pd vdd vss

* detector: sense goes high while vbn is near zero
Nm1  sense vbn   vss   vss nmos_lvt l=20n nfin=2    $ wins over Nm2 once vbn passes about 0.25 V
Nm2  sense vbn   up_s  vdd pmos_rvt l=60n nfin=1    $ weak and long, so the detector draws little once the bias is up
Nm3  up_s  pd    vdd   vdd pmos_lvt l=20n nfin=1    $ opens the detector in power-down
Nm4  sense pd    vss   vss nmos_lvt l=20n nfin=1    $ holds the injector off in power-down

* injector
Nm5  vdd   sense vbn   vss nmos_lvt l=20n nfin=2    $ source follower, turns off with Vgs below zero once vbn is up

* wire load
Cw_sense sense vss {0.15f*wire}
Cw_up_s  up_s  vss {0.15f*wire}
.ends bias_startup
