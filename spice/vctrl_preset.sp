* ----------------------------------------------------------------------------
* vctrl_preset.sp  switched supply tap holding vctrl
* ----------------------------------------------------------------------------
.subckt vctrl_preset hold vctrl vdd vss

* ---- tap -------------------------------------------------------------------
* The tap sits at 0.63 vdd (0.44 V tt, 0.42 V ss, 0.46 V ff), inside the span
* where the replica bias holds vbp on vctrl at every corner. Its Thevenin
* resistance is 16 kOhm, 19.2 kOhm with rfac 1.2. The preset moves with the
* ratio of Rtop to Rbottom.
Rtop     vdd  tap  {25.4k*rfac}
Rbottom  tap  vss  {43.2k*rfac}

* ---- hold inverter ---------------------------------------------------------
Nholdb_n  holdb  hold   vss    vss  nmos_lvt l=20n nfin=1  $ drives two gates only
Nholdb_p  holdb  hold   vdd    vdd  pmos_lvt l=20n nfin=1  $ as Nholdb_n

* ---- transmission gate -----------------------------------------------------
Npass_n   tap    hold   vctrl  vss  nmos_rvt l=20n nfin=4  $ 4 fins keep the gate below 5 kOhm at ss; rvt for low leakage while off
Npass_p   tap    holdb  vctrl  vdd  pmos_rvt l=20n nfin=4  $ as Npass_n

* ---- wire load -------------------------------------------------------------
Cw_tap    tap    vss 0.15f
Cw_holdb  holdb  vss 0.15f
.ends vctrl_preset
