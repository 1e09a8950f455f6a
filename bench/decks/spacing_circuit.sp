* ----------------------------------------------------------------------------
* spacing_circuit.sp  loaded ring with its bias for the mismatch runs
* ----------------------------------------------------------------------------
* The spacing bench copies this circuit once for every instance below it and
* gives each device its own threshold offset, so it is read as a subcircuit
* source and not included by a deck.
.subckt spacing_circuit p0 n0 p1 n1 p2 n2 p3 n3 vctrl vbn vbp pd band0 band1 band2 vdd vddl
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xload    p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd vddl ring_loaded
.ends spacing_circuit
