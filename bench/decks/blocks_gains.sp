* ----------------------------------------------------------------------------
* blocks_gains.sp  four rings for K_v and K_p at one vctrl in one band
* ----------------------------------------------------------------------------
* Gains are differences of two frequencies 20 mV apart, so each pair runs in
* one transient and both copies share every time step. The K_v pair sits at
* vctrl either side, each copy on its own replica so vbn follows. The K_p pair
* holds vbn at the replica's value at vctrl and moves vbp either side of the
* replica's output.
.include {{header}}
.include {{netlist}}
.include {{ring}}
.include {{near}}

* ---- options ----------------------------------------------------------------
.option method=trap xmu=0.4

* ---- sources ----------------------------------------------------------------
Vdd          vdd           0  {vdd}
Vpd          pd            0  0
Vband0       band0         0  {{band0}}
Vband1       band1         0  {{band1}}
Vband2       band2         0  {{band2}}
Vctrl_low    vctrl_low     0  {{vctrl_low}}
Vctrl_high   vctrl_high    0  {{vctrl_high}}
Vvbn         vbn_held      0  {{vbn}}
Vvbp_low     vbp_kp_low    0  {{vbp_low}}
Vvbp_high    vbp_kp_high   0  {{vbp_high}}

* ---- K_v pair ---------------------------------------------------------------
Xbias_low    vctrl_low vbn_low vbp_low pd vdd 0 replica_bias
Xstart_low   vbn_low vbp_low pd vdd 0 bias_startup
Xnear_low    p0_low n0_low p1_low n1_low p2_low n2_low p3_low n3_low
+            vbn_low vbp_low band0 band1 band2 vdd ring_near
Xbias_high   vctrl_high vbn_high vbp_high pd vdd 0 replica_bias
Xstart_high  vbn_high vbp_high pd vdd 0 bias_startup
Xnear_high   p0_high n0_high p1_high n1_high p2_high n2_high p3_high n3_high
+            vbn_high vbp_high band0 band1 band2 vdd ring_near

* ---- K_p pair ---------------------------------------------------------------
Xstart_kpl   vbn_held vbp_kp_low pd vdd 0 bias_startup
Xnear_kpl    p0_kpl n0_kpl p1_kpl n1_kpl p2_kpl n2_kpl p3_kpl n3_kpl
+            vbn_held vbp_kp_low band0 band1 band2 vdd ring_near
Xstart_kph   vbn_held vbp_kp_high pd vdd 0 bias_startup
Xnear_kph    p0_kph n0_kph p1_kph n1_kph p2_kph n2_kph p3_kph n3_kph
+            vbn_held vbp_kp_high band0 band1 band2 vdd ring_near

* ---- clamped start ----------------------------------------------------------
{{clamp}}
{{nodeset}}

* ---- analysis ---------------------------------------------------------------
* The bench runs the transient in a session: it opens the clamps, runs on
* until the ring is steady and saves the waves.
.tran 1p {{stop}} 0 {{step}}
.end
