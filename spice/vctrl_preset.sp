* ----------------------------------------------------------------------------
* vctrl_preset.sp  switched supply tap holding vctrl
* ----------------------------------------------------------------------------
.subckt vctrl_preset hold vctrl vdd vss

* ---- tap -------------------------------------------------------------------
* A diode under a resistor, not a divider, because the middle of the tuning
* window stays near 0.41 V at every corner while vdd moves by 5 %. The tap
* sits at 0.413, 0.406 and 0.417 V at tt, ss and ff, and with the gate its
* Thevenin resistance is 13.5, 18.5 and 9.6 kOhm.
Rtop      vdd    tap    {35k*rfac}
Ndiode    tap    tap    vss    vss  nmos_lvt l=40n nfin=1  $ its Vgs rises at ss as vdd falls, holding the tap near 0.41 V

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
