* ----------------------------------------------------------------------------
* pump_dc.sp  pump currents against vctrl, vbn from the replica bias
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{driven}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
* The idle pumps run from their own supply, which gives their power.
Vdd      vdd    0  {vdd}
Vddp     vddp   0  {vdd}
Vhi      hi     0  {vdd}
Vlo      lo     0  0
Vctrl    vctrl  0  0.4

* ---- circuit ----------------------------------------------------------------
Xbias    vctrl vbn vbp lo vdd 0 replica_bias

* idle, UP asserted and DN asserted, pump_i then pump_p
Xidle_i  hi lo hi lo out_idle_i vbn vdd vddp pump_driven fins={{pump_i}}
Xup_i    lo hi hi lo out_up_i   vbn vdd vdd  pump_driven fins={{pump_i}}
Xdn_i    hi lo lo hi out_dn_i   vbn vdd vdd  pump_driven fins={{pump_i}}
Xidle_p  hi lo hi lo out_idle_p vbn vdd vddp pump_driven fins={{pump_p}}
Xup_p    lo hi hi lo out_up_p   vbn vdd vdd  pump_driven fins={{pump_p}}
Xdn_p    hi lo lo hi out_dn_p   vbn vdd vdd  pump_driven fins={{pump_p}}

* each output held at vctrl through a current probe
Vm_idle_i  out_idle_i  vctrl 0
Vm_up_i    out_up_i    vctrl 0
Vm_dn_i    out_dn_i    vctrl 0
Vm_idle_p  out_idle_p  vctrl 0
Vm_up_p    out_up_p    vctrl 0
Vm_dn_p    out_dn_p    vctrl 0
.nodeset v(vbn)=0.45 v(vbp)=0.4

* ---- analysis and saves -----------------------------------------------------
.control
dc Vctrl 0 0.6 0.0125
let supply = -i(vddp) * v(vddp)
wrdata {{wave}} i(vm_idle_i) i(vm_up_i) i(vm_dn_i) i(vm_up_p) i(vm_dn_p) v(vbn) v(xidle_i.xpump.mirror) supply v(vbp)
quit
.endc
.end
