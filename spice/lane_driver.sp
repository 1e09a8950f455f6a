* ----------------------------------------------------------------------------
* lane_driver.sp  phase distribution buffer to one lane load
* ----------------------------------------------------------------------------
.subckt lane_driver in out vdd vss

* ---- input stage -----------------------------------------------------------
* Four drivers, one for each lane, hang on every phase buffer output, so the
* input stage is kept small: 24 fins of gate a phase where the INVx3 lane
* stand-in had 18.
Nin_n   mid   in    vss   vss  nmos_lvt l=20n nfin=3   $ fanout 4 into the output stage
Nin_p   mid   in    vdd   vdd  pmos_lvt l=20n nfin=3   $ equal to Nin_n, p and n fins drive alike

* ---- output stage ----------------------------------------------------------
* The 105 um route to lane 3 is an RC line of about 60 ps at ss, which no
* driver size makes short. 12 fins bring the far end within 0.07 V of either
* rail at ss; 6 fins left it between 0.09 and 0.51 V and 16 fins gain 0.02 V.
Nout_n  out   mid   vss   vss  nmos_lvt l=20n nfin=12  $ drives the longest route
Nout_p  out   mid   vdd   vdd  pmos_lvt l=20n nfin=12  $ equal to Nout_n, equal rise and fall

* ---- wire load -------------------------------------------------------------
Cw_mid  mid   vss 0.15f
Cw_out  out   vss 0.15f
.ends lane_driver
