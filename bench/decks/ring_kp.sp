* ----------------------------------------------------------------------------
* ring_kp.sp  two loaded rings on one held vbn, vbp apart
* ----------------------------------------------------------------------------
* K_p is the difference of two frequencies 20 mV of vbp apart, so both copies
* run in one transient: their start and time steps are the same and the
* settling error cancels.
.include {{header}}
.include {{netlist}}
{{kit}}
.include {{ring}}
.include {{divider}}
.include {{loaded}}

* ---- options ----------------------------------------------------------------
.option method=trap xmu=0.4

* ---- sources ----------------------------------------------------------------
Vdd        vdd       0  {vdd}
Vddl       vddl      0  {vdd}
Vpd        pd        0  0
Vband0     band0     0  {{band0}}
Vband1     band1     0  {{band1}}
Vband2     band2     0  {{band2}}
Vvbn       vbn       0  {{vbn}}
Vvbp_low   vbp_low   0  {{vbp_low}}
Vvbp_high  vbp_high  0  {{vbp_high}}

* ---- circuit ----------------------------------------------------------------
Xload_low   p0_low n0_low p1_low n1_low p2_low n2_low p3_low n3_low clk_low fb_low
+           vbn vbp_low band0 band1 band2 vdd vddl ring_loaded
Xstart_low  vbn vbp_low pd vdd 0 bias_startup
Xload_high  p0_high n0_high p1_high n1_high p2_high n2_high p3_high n3_high clk_high fb_high
+           vbn vbp_high band0 band1 band2 vdd vddl ring_loaded
Xstart_high vbn vbp_high pd vdd 0 bias_startup

* ---- start ------------------------------------------------------------------
{{ic}}

* ---- analysis and saves -----------------------------------------------------
.tran 1p {{stop}} 0 {{step}} uic
.control
run
{{stop_lines}}
wrdata {{wave_low}} v(p0_low) v(n0_low)
wrdata {{wave_high}} v(p0_high) v(n0_high)
quit
.endc
.end
