* ----------------------------------------------------------------------------
* pll_core.sp  self-biased ring PLL, transistor loop
* ----------------------------------------------------------------------------
.subckt pll_core ref en hold pd band0 band1 band2 fb vctrl vbp
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vddl vss

* ---- detector and pumps ----------------------------------------------------
xpfd     ref fb en up upb dn dnb vdd vss pfd
xpumps   up upb dn dnb hold vctrl vbp vbn vdd vss pump_filter

* ---- bias and ring ---------------------------------------------------------
xbias    vctrl vbn vbp pd vdd vss replica_bias
xstart   vbn vbp pd vdd vss bias_startup
xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd vss ring

* ---- converters and divider ------------------------------------------------
* Stages 1 to 3 carry unloaded converters so every ring pair sees one.
xconv0   p0 n0 clk    vdd vss cml_to_cmos
xconv1   p1 n1 dummy1 vdd vss cml_to_cmos
xconv2   p2 n2 dummy2 vdd vss cml_to_cmos
xconv3   p3 n3 dummy3 vdd vss cml_to_cmos
xdiv     clk fb vdd vss divider

* ---- phase buffers ---------------------------------------------------------
xphase0  p0 n0 ph0 vdd vss phase_buffer
xphase1  p1 n1 ph1 vdd vss phase_buffer
xphase2  p2 n2 ph2 vdd vss phase_buffer
xphase3  p3 n3 ph3 vdd vss phase_buffer
xphase4  n0 p0 ph4 vdd vss phase_buffer
xphase5  n1 p1 ph5 vdd vss phase_buffer
xphase6  n2 p2 ph6 vdd vss phase_buffer
xphase7  n3 p3 ph7 vdd vss phase_buffer

* ---- lane stand-ins --------------------------------------------------------
* Powered from vddl so their current stays out of the loop's supply.
xlane0   vss vddl ph0 lane0 INVx3_ASAP7_75t_R
xlane1   vss vddl ph1 lane1 INVx3_ASAP7_75t_R
xlane2   vss vddl ph2 lane2 INVx3_ASAP7_75t_R
xlane3   vss vddl ph3 lane3 INVx3_ASAP7_75t_R
xlane4   vss vddl ph4 lane4 INVx3_ASAP7_75t_R
xlane5   vss vddl ph5 lane5 INVx3_ASAP7_75t_R
xlane6   vss vddl ph6 lane6 INVx3_ASAP7_75t_R
xlane7   vss vddl ph7 lane7 INVx3_ASAP7_75t_R

* ---- wire load -------------------------------------------------------------
Cw_up     up     vss 0.15f
Cw_upb    upb    vss 0.15f
Cw_dn     dn     vss 0.15f
Cw_dnb    dnb    vss 0.15f
Cw_clk    clk    vss 0.15f
Cw_fb     fb     vss 0.15f
Cw_dummy1 dummy1 vss 0.15f
Cw_dummy2 dummy2 vss 0.15f
Cw_dummy3 dummy3 vss 0.15f
Cw_ph0    ph0    vss 0.15f
Cw_ph1    ph1    vss 0.15f
Cw_ph2    ph2    vss 0.15f
Cw_ph3    ph3    vss 0.15f
Cw_ph4    ph4    vss 0.15f
Cw_ph5    ph5    vss 0.15f
Cw_ph6    ph6    vss 0.15f
Cw_ph7    ph7    vss 0.15f
Cw_lane0  lane0  vss 0.15f
Cw_lane1  lane1  vss 0.15f
Cw_lane2  lane2  vss 0.15f
Cw_lane3  lane3  vss 0.15f
Cw_lane4  lane4  vss 0.15f
Cw_lane5  lane5  vss 0.15f
Cw_lane6  lane6  vss 0.15f
Cw_lane7  lane7  vss 0.15f
.ends pll_core
