* ----------------------------------------------------------------------------
* vctrl_preset.sp  switched supply tap holding vctrl
* ----------------------------------------------------------------------------
.subckt vctrl_preset hold vctrl vdd vss

* ---- tap -------------------------------------------------------------------
* The tap sits a load-type PMOS drop below vdd, stretched by Rgate_top and
* Rgate_bottom to 1.3 times its source-gate voltage, because the middle of the
* tuning window follows vdd less the ring load's drop, which grows at -40 C.
* A tap to ground could not follow both the cold slow window (0.295 to
* 0.395 V) and the hot fast one (0.375 to 0.45 V) at the same vdd. The sink
* is a diode NMOS beside a resistor, so rfac moves the tap by 2 mV at most.
Nload        tap    gate   vdd    vdd  pmos_slvt l=40n nfin=8  $ slvt l=40n as the ring loads; 8 fins keep it in weak inversion, where the drop grows at cold
Rgate_top    vdd    gate   {200k*rfac}                          $ with Rgate_bottom sets the 1.3 stretch by their ratio
Rgate_bottom gate   tap    {60k*rfac}                           $ as Rgate_top
Nsink        tap    tap    vss    vss  nmos_lvt l=40n nfin=1   $ diode sink, whose current rfac does not move
Rsink        tap    vss    {250k*rfac}                          $ beside Nsink, balances the ss and ff sinks at -40 C

* ---- hold inverter ---------------------------------------------------------
Nholdb_n     holdb  hold   vss    vss  nmos_lvt l=20n nfin=1  $ drives two gates only
Nholdb_p     holdb  hold   vdd    vdd  pmos_lvt l=20n nfin=1  $ as Nholdb_n

* ---- transmission gate -----------------------------------------------------
Npass_n      tap    hold   vctrl  vss  nmos_rvt l=20n nfin=4  $ 4 fins keep the gate below 5 kOhm at ss; rvt for low leakage while off
Npass_p      tap    holdb  vctrl  vdd  pmos_rvt l=20n nfin=4  $ as Npass_n

* ---- wire load -------------------------------------------------------------
Cw_tap       tap    vss 0.15f
Cw_gate      gate   vss 0.15f
Cw_holdb     holdb  vss 0.15f
.ends vctrl_preset
