* ----------------------------------------------------------------------------
* divider_beh.sp  behavioural divide-by-16 counter for loop decks
* ----------------------------------------------------------------------------

* toggle stage
* Master follows the inverted output while clk is below 35 % of vdd, slave
* follows the master while clk is above 65 %. The gap keeps the two latches
* from being open together on a slow edge. Rleak holds each node at the
* operating point, where the clock may sit between the two thresholds.
.subckt tff_beh clk q vdd vss tau=2p level=10m
Bmaster vss master i = (1f/{tau}) * (v(vdd)*(0.5 - 0.5*tanh((v(q) - v(vdd)/2)/{level})) - v(master))
+                    * (0.5 - 0.5*tanh((v(clk) - 0.35*v(vdd))/{level}))
Cmaster master vss 1f
Rmaster master vss 1g
Bslave  vss    q i = (1f/{tau}) * (v(vdd)*(0.5 + 0.5*tanh((v(master) - v(vdd)/2)/{level})) - v(q))
+                    * (0.5 + 0.5*tanh((v(clk) - 0.65*v(vdd))/{level}))
Cslave  q      vss 1f
Rslave  q      vss 1g
.ends tff_beh

.subckt divider_beh clk fb vdd vss
x1   clk q1 vdd vss tff_beh
x2   q1  q2 vdd vss tff_beh
x3   q2  q3 vdd vss tff_beh
x4   q3  q4 vdd vss tff_beh

* output buffer
Bfb  fb  vss v = v(vdd) * (0.5 + 0.5*tanh((v(q4) - v(vdd)/2)/30m))
.ends divider_beh

* divider on the behavioural ring's phase
* Latches of the toggle stages settle within one time step, so their edges
* fall on the step grid and a loop deck reads its phase error in steps of
* 5 ps. This divider takes its edges from the ring's phase in cycles, so
* they fall where the phase says; edge sets a rise of about 25 ps.
.subckt divider_phase phase fb vdd vss ratio=16 edge=100
Bfb  fb  vss v = v(vdd) * (0.5 + 0.5*tanh({edge}*sin(6.283185307*v(phase)/{ratio})))
.ends divider_phase
