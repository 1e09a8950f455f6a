* ----------------------------------------------------------------------------
* pump_beh.sp  behavioural charge pump for loop decks
* ----------------------------------------------------------------------------
* Same ports as charge_pump. up pulls current out of out, dn pushes it in, and
* vbn is unused. The bias buffer conductance on vbp belongs to vco_beh.

.subckt pump_beh up upb dn dnb out vbn vdd vss icp=5u level=30m
Bpump out vss i = {icp} * ((0.5 + 0.5*tanh((v(up) - v(vdd)/2)/{level}))
+                        - (0.5 + 0.5*tanh((v(dn) - v(vdd)/2)/{level})))
.ends pump_beh
