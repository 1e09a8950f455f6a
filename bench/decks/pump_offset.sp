* ----------------------------------------------------------------------------
* pump_offset.sp  both pumps under equal UP and DN pulses
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{driven}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
* The pulses pass two kit inverters to shape their edges before the drivers.
Vdd      vdd     0  {vdd}
Vlo      lo      0  0
Vctrl    vctrl   0  {{vctrl}}
Vpulse   pulse   0  pulse(0 {vdd} {{begin}} {{rise}} {{rise}} {{high}} {{period}})
Vpulseb  pulseb  0  pulse({vdd} 0 {{begin}} {{rise}} {{rise}} {{high}} {{period}})
Xshape1  0 vdd pulse   shape1  INVxp33_ASAP7_75t_R
Xshape2  0 vdd shape1  shaped  INVxp33_ASAP7_75t_R
Xshape1b 0 vdd pulseb  shape1b INVxp33_ASAP7_75t_R
Xshape2b 0 vdd shape1b shapedb INVxp33_ASAP7_75t_R

* ---- circuit ----------------------------------------------------------------
* The drivers invert, so the shaped pulse is taken from its complement.
Xbias    vctrl vbn vbp lo vdd 0 replica_bias
Xpump_i  shapedb shaped shapedb shaped out_i vbn vdd vdd pump_driven fins={{pump_i}}
Xpump_p  shapedb shaped shapedb shaped out_p vbn vdd vdd pump_driven fins={{pump_p}}
Vm_i     out_i   vctrl 0
Vm_p     out_p   vctrl 0

* ---- analysis and saves -----------------------------------------------------
.control
tran 0.5p {{stop}} 0 1p
{{stop_lines}}
wrdata {{wave}} i(vm_i) i(vm_p)
quit
.endc
.end
