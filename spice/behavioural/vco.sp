* ----------------------------------------------------------------------------
* vco.sp  behavioural ring oscillator and bias for loop decks
* ----------------------------------------------------------------------------
* Stands in for ring, replica_bias, bias_startup, the live cml_to_cmos and the
* phase buffers together, so it also carries the bias buffer's output
* conductance gmb from vbp to the buffered vctrl (the loop zero needs it).

.subckt vco_beh vctrl vbp p0 n0 clk phase vdd vss
+ f0=4g v0=0.3 kv=10g kp=6g gmb=0.625m sharp=4 edge=10

* vbp buffer
Ebuf   vbuf  vss   vctrl vss 1
Gbuf   vbp   vbuf  vbp   vbuf {gmb}

* frequency
Bfreq  freq  vss   v = max({f0} - {kv}*(v(vctrl) - {v0}) - {kp}*(v(vbp) - v(vctrl)), 0.5g) * 1e-9

* phase in cycles
* The current starts at the first time point so the operating point leaves the
* phase at zero; Rphase only keeps the node from floating.
Bphase vss   phase i = (time > 0 ? 1 : 0) * v(freq) * 1e-3
Cphase phase vss   1p
Rphase phase vss   1t

* ring stage 0 swing from vdd down to vctrl
Bp0    p0    vss   v = v(vctrl) + (v(vdd) - v(vctrl)) * (0.5 + 0.5*tanh({sharp}*sin(6.283185307*v(phase))))
Bn0    n0    vss   v = v(vctrl) + (v(vdd) - v(vctrl)) * (0.5 - 0.5*tanh({sharp}*sin(6.283185307*v(phase))))

* converter output
Bclk   clk   vss   v = v(vdd) * (0.5 + 0.5*tanh({edge}*sin(6.283185307*v(phase))))
.ends vco_beh
