* ----------------------------------------------------------------------------
* ring_loaded.sp  ring with every load of its output pairs
* ----------------------------------------------------------------------------
* Stages 1 to 3 carry unloaded converters, as in pll_core. The held runs of
* the ring bench place the core alone, because the lane stand-ins behind the
* phase buffers do not move the ring and cost a third of the run time.
.subckt ring_loaded_core p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* ---- ring ------------------------------------------------------------------
Xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd 0 ring

* ---- phase buffers ---------------------------------------------------------
Xphase0  p0 n0 ph0 vdd 0 phase_buffer
Xphase1  p1 n1 ph1 vdd 0 phase_buffer
Xphase2  p2 n2 ph2 vdd 0 phase_buffer
Xphase3  p3 n3 ph3 vdd 0 phase_buffer
Xphase4  n0 p0 ph4 vdd 0 phase_buffer
Xphase5  n1 p1 ph5 vdd 0 phase_buffer
Xphase6  n2 p2 ph6 vdd 0 phase_buffer
Xphase7  n3 p3 ph7 vdd 0 phase_buffer

* ---- converters and divider ------------------------------------------------
Xconv0   p0 n0 clk    vdd 0 cml_to_cmos
Xconv1   p1 n1 dummy1 vdd 0 cml_to_cmos
Xconv2   p2 n2 dummy2 vdd 0 cml_to_cmos
Xconv3   p3 n3 dummy3 vdd 0 cml_to_cmos
Xdiv     clk fb vdd 0 divider

* ---- wire load -------------------------------------------------------------
Cw_ph0    ph0    0 0.15f
Cw_ph1    ph1    0 0.15f
Cw_ph2    ph2    0 0.15f
Cw_ph3    ph3    0 0.15f
Cw_ph4    ph4    0 0.15f
Cw_ph5    ph5    0 0.15f
Cw_ph6    ph6    0 0.15f
Cw_ph7    ph7    0 0.15f
Cw_dummy1 dummy1 0 0.15f
Cw_dummy2 dummy2 0 0.15f
Cw_dummy3 dummy3 0 0.15f
Cw_clk    clk    0 0.15f
Cw_fb     fb     0 0.15f
.ends ring_loaded_core

* Lane stand-ins run from vddl so that their current stays off the ring's
* supply.
.subckt ring_loaded p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd vddl
Xcore    p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_loaded_core

* ---- lane stand-ins --------------------------------------------------------
Xlane0   0 vddl ph0 lane0 INVx3_ASAP7_75t_R
Xlane1   0 vddl ph1 lane1 INVx3_ASAP7_75t_R
Xlane2   0 vddl ph2 lane2 INVx3_ASAP7_75t_R
Xlane3   0 vddl ph3 lane3 INVx3_ASAP7_75t_R
Xlane4   0 vddl ph4 lane4 INVx3_ASAP7_75t_R
Xlane5   0 vddl ph5 lane5 INVx3_ASAP7_75t_R
Xlane6   0 vddl ph6 lane6 INVx3_ASAP7_75t_R
Xlane7   0 vddl ph7 lane7 INVx3_ASAP7_75t_R

* ---- wire load -------------------------------------------------------------
Cw_lane0  lane0  0 0.15f
Cw_lane1  lane1  0 0.15f
Cw_lane2  lane2  0 0.15f
Cw_lane3  lane3  0 0.15f
Cw_lane4  lane4  0 0.15f
Cw_lane5  lane5  0 0.15f
Cw_lane6  lane6  0 0.15f
Cw_lane7  lane7  0 0.15f
.ends ring_loaded
