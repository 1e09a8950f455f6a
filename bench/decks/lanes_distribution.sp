* ----------------------------------------------------------------------------
* lanes_distribution.sp  eight phases to four lane loads
* ----------------------------------------------------------------------------
* Each phase buffer output drives one lane driver for each lane, and each
* driver drives its own route to one input of that lane's interpolator. The
* bench copies these subcircuits once for every instance, as it does the
* ring, so they are read as a subcircuit source and not included by a deck.

* ---- route to a lane --------------------------------------------------------
* Minimum-width M4 with M5 crossings, from the layer table of the asap7
* platform of OpenROAD-flow-scripts (M4 20.3 Ohm/um and 0.189 fF/um, M5 19.3
* Ohm/um and 0.172 fF/um), taken at M4's figures. Three pi sections keep the
* line's delay within a few per cent of the distributed line's.
.subckt lane_route near far vss length=15
R1  near  m1    {20.3*length/3*rfac}
R2  m1    m2    {20.3*length/3*rfac}
R3  m2    far   {20.3*length/3*rfac}
C0  near  vss   {0.189f*length/6*cfac}
C1  m1    vss   {0.189f*length/3*cfac}
C2  m2    vss   {0.189f*length/3*cfac}
C3  far   vss   {0.189f*length/6*cfac}
.ends lane_route

* ---- interpolator stand-in ----------------------------------------------------
* Each phase input of a lane's phase interpolator enters through a kit INVx2
* (the input buffer of its branch), which stands for the interpolator here.
.subckt lane_interpolator in0 in1 in2 in3 in4 in5 in6 in7 vdd vss
Xinput0  vss vdd in0 branch0 INVx2_ASAP7_75t_R
Xinput1  vss vdd in1 branch1 INVx2_ASAP7_75t_R
Xinput2  vss vdd in2 branch2 INVx2_ASAP7_75t_R
Xinput3  vss vdd in3 branch3 INVx2_ASAP7_75t_R
Xinput4  vss vdd in4 branch4 INVx2_ASAP7_75t_R
Xinput5  vss vdd in5 branch5 INVx2_ASAP7_75t_R
Xinput6  vss vdd in6 branch6 INVx2_ASAP7_75t_R
Xinput7  vss vdd in7 branch7 INVx2_ASAP7_75t_R

* ---- wire load -------------------------------------------------------------
Cw_branch0  branch0  vss 0.15f
Cw_branch1  branch1  vss 0.15f
Cw_branch2  branch2  vss 0.15f
Cw_branch3  branch3  vss 0.15f
Cw_branch4  branch4  vss 0.15f
Cw_branch5  branch5  vss 0.15f
Cw_branch6  branch6  vss 0.15f
Cw_branch7  branch7  vss 0.15f
.ends lane_interpolator

* ---- distribution --------------------------------------------------------------
* Lanes sit 30 um apart, lane 0 at 15 um from the phase buffers and lane 3
* at 105 um. Lane drivers run from their own supply (vlane) so that their
* power is read apart, and the interpolator stand-ins from vddl.
.subckt lane_distribution ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ near0 near1 near2 near3 near4 near5 near6 near7
+ far0 far1 far2 far3 far4 far5 far6 far7
+ vlane vddl vss

* lane 0, 15 um
Xdrive0_0  ph0  drive0_0  vlane vss lane_driver
Xdrive0_1  ph1  drive0_1  vlane vss lane_driver
Xdrive0_2  ph2  drive0_2  vlane vss lane_driver
Xdrive0_3  ph3  drive0_3  vlane vss lane_driver
Xdrive0_4  ph4  drive0_4  vlane vss lane_driver
Xdrive0_5  ph5  drive0_5  vlane vss lane_driver
Xdrive0_6  ph6  drive0_6  vlane vss lane_driver
Xdrive0_7  ph7  drive0_7  vlane vss lane_driver
Xroute0_0  drive0_0  near0  vss lane_route length=15
Xroute0_1  drive0_1  near1  vss lane_route length=15
Xroute0_2  drive0_2  near2  vss lane_route length=15
Xroute0_3  drive0_3  near3  vss lane_route length=15
Xroute0_4  drive0_4  near4  vss lane_route length=15
Xroute0_5  drive0_5  near5  vss lane_route length=15
Xroute0_6  drive0_6  near6  vss lane_route length=15
Xroute0_7  drive0_7  near7  vss lane_route length=15
Xlane0  near0 near1 near2 near3 near4 near5 near6 near7 vddl vss lane_interpolator

* lane 1, 45 um
Xdrive1_0  ph0  drive1_0  vlane vss lane_driver
Xdrive1_1  ph1  drive1_1  vlane vss lane_driver
Xdrive1_2  ph2  drive1_2  vlane vss lane_driver
Xdrive1_3  ph3  drive1_3  vlane vss lane_driver
Xdrive1_4  ph4  drive1_4  vlane vss lane_driver
Xdrive1_5  ph5  drive1_5  vlane vss lane_driver
Xdrive1_6  ph6  drive1_6  vlane vss lane_driver
Xdrive1_7  ph7  drive1_7  vlane vss lane_driver
Xroute1_0  drive1_0  lane1_0  vss lane_route length=45
Xroute1_1  drive1_1  lane1_1  vss lane_route length=45
Xroute1_2  drive1_2  lane1_2  vss lane_route length=45
Xroute1_3  drive1_3  lane1_3  vss lane_route length=45
Xroute1_4  drive1_4  lane1_4  vss lane_route length=45
Xroute1_5  drive1_5  lane1_5  vss lane_route length=45
Xroute1_6  drive1_6  lane1_6  vss lane_route length=45
Xroute1_7  drive1_7  lane1_7  vss lane_route length=45
Xlane1  lane1_0 lane1_1 lane1_2 lane1_3 lane1_4 lane1_5 lane1_6 lane1_7 vddl vss lane_interpolator

* lane 2, 75 um
Xdrive2_0  ph0  drive2_0  vlane vss lane_driver
Xdrive2_1  ph1  drive2_1  vlane vss lane_driver
Xdrive2_2  ph2  drive2_2  vlane vss lane_driver
Xdrive2_3  ph3  drive2_3  vlane vss lane_driver
Xdrive2_4  ph4  drive2_4  vlane vss lane_driver
Xdrive2_5  ph5  drive2_5  vlane vss lane_driver
Xdrive2_6  ph6  drive2_6  vlane vss lane_driver
Xdrive2_7  ph7  drive2_7  vlane vss lane_driver
Xroute2_0  drive2_0  lane2_0  vss lane_route length=75
Xroute2_1  drive2_1  lane2_1  vss lane_route length=75
Xroute2_2  drive2_2  lane2_2  vss lane_route length=75
Xroute2_3  drive2_3  lane2_3  vss lane_route length=75
Xroute2_4  drive2_4  lane2_4  vss lane_route length=75
Xroute2_5  drive2_5  lane2_5  vss lane_route length=75
Xroute2_6  drive2_6  lane2_6  vss lane_route length=75
Xroute2_7  drive2_7  lane2_7  vss lane_route length=75
Xlane2  lane2_0 lane2_1 lane2_2 lane2_3 lane2_4 lane2_5 lane2_6 lane2_7 vddl vss lane_interpolator

* lane 3, 105 um
Xdrive3_0  ph0  drive3_0  vlane vss lane_driver
Xdrive3_1  ph1  drive3_1  vlane vss lane_driver
Xdrive3_2  ph2  drive3_2  vlane vss lane_driver
Xdrive3_3  ph3  drive3_3  vlane vss lane_driver
Xdrive3_4  ph4  drive3_4  vlane vss lane_driver
Xdrive3_5  ph5  drive3_5  vlane vss lane_driver
Xdrive3_6  ph6  drive3_6  vlane vss lane_driver
Xdrive3_7  ph7  drive3_7  vlane vss lane_driver
Xroute3_0  drive3_0  far0  vss lane_route length=105
Xroute3_1  drive3_1  far1  vss lane_route length=105
Xroute3_2  drive3_2  far2  vss lane_route length=105
Xroute3_3  drive3_3  far3  vss lane_route length=105
Xroute3_4  drive3_4  far4  vss lane_route length=105
Xroute3_5  drive3_5  far5  vss lane_route length=105
Xroute3_6  drive3_6  far6  vss lane_route length=105
Xroute3_7  drive3_7  far7  vss lane_route length=105
Xlane3  far0 far1 far2 far3 far4 far5 far6 far7 vddl vss lane_interpolator
.ends lane_distribution
