* ----------------------------------------------------------------------------
* lane_driver.sp  phase distribution buffer to one lane load
* ----------------------------------------------------------------------------
.subckt lane_driver in out vdd vss

* ---- input stage -----------------------------------------------------------
* Four drivers, one for each lane, hang on every phase buffer output. Their
* 16 fins of gate stand where the 18 of the INVx3 lane stand-in stood, for
* which the phase buffers were sized.
Nin_n   mid   in    vss   vss  nmos_lvt l=20n nfin=2   $ a quarter of the stand-in's gate
Nin_p   mid   in    vdd   vdd  pmos_lvt l=20n nfin=2   $ equal to Nin_n, p and n fins drive alike

* ---- output stage ----------------------------------------------------------
Nout_n  out   mid   vss   vss  nmos_lvt l=20n nfin=6   $ fanout 3; 8 fins gain 5 ps at lane 3 for 7 % more power
Nout_p  out   mid   vdd   vdd  pmos_lvt l=20n nfin=6   $ equal to Nout_n, equal rise and fall

* ---- wire load -------------------------------------------------------------
Cw_mid  mid   vss 0.15f
Cw_out  out   vss 0.15f
.ends lane_driver
