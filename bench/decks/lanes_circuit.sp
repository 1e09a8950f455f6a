* ----------------------------------------------------------------------------
* lanes_circuit.sp  loaded ring with its bias and the lane distribution
* ----------------------------------------------------------------------------
* The lanes bench copies this circuit once for every instance below it and
* gives each device its own threshold offset, so it is read as a subcircuit
* source and not included by a deck. The lane distribution takes the place
* of the INVx3 lane stand-ins of ring_loaded on the phase buffer outputs.
.subckt lanes_circuit p0 n0 p1 n1 p2 n2 p3 n3 vctrl vbn vbp pd band0 band1 band2 vdd vddl vlane
+ near0 near1 near2 near3 near4 near5 near6 near7
+ far0 far1 far2 far3 far4 far5 far6 far7
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xcore    p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_loaded_core
Xlanes   ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+        near0 near1 near2 near3 near4 near5 near6 near7
+        far0 far1 far2 far3 far4 far5 far6 far7
+        vlane vddl 0 lane_distribution
.ends lanes_circuit
