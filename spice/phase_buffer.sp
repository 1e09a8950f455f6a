* ----------------------------------------------------------------------------
* phase_buffer.sp  differential to CMOS phase output buffer
* ----------------------------------------------------------------------------
.subckt phase_buffer inp inn out vdd vss

* ---- coupled inverters -----------------------------------------------------
* Each side is AC-coupled into an inverter held at its own trip point by Rf,
* so the inverter's offset is stored on Cc. With its output at the rails the
* loop sets the mean of the output, so a trip offset is only cut by about 3.
* R*C/(1+A) is about 0.6 ns at ss. The high-pass moves every phase by about
* 3 ps at 4 GHz alike, and a start 0.15 V off falls under 0.05 ps in about
* 4 ns, so the spacing and lanes benches preset cpl_a and cpl_b. 70 kOhm
* with 14 fF loaded each ring node with 66 uS and cut the ring's swing at the
* top of the ss window by 6 mV, under the 150 mV that the window needs.
Cc_a   cpl_a   inp     {10f*cfac}
Rf_a   inv_a   cpl_a   {100k*rfac}
Cc_b   cpl_b   inn     {10f*cfac}
Rf_b   inv_b   cpl_b   {100k*rfac}

* Side a drives only a matched chain and gives inp the load of inn. There is
* no cross-coupled pair: every rising output comes from side b, so an error
* common to both sides moves every phase alike, and a weak pair slowed the
* first stage and raised the offset from 0.31 to 0.42 ps.
N1n_a  inv_a   cpl_a   vss     vss  nmos_lvt l=20n nfin=40  $ trip sigma 1.7 mV, 0.18 ps a buffer at ss
N1p_a  inv_a   cpl_a   vdd     vdd  pmos_lvt l=20n nfin=40  $ equal to N1n_a, trip near mid-supply
N1n_b  inv_b   cpl_b   vss     vss  nmos_lvt l=20n nfin=40  $ as N1n_a
N1p_b  inv_b   cpl_b   vdd     vdd  pmos_lvt l=20n nfin=40  $ as N1p_a

* ---- output stages ---------------------------------------------------------
N2n_a  mid_a   inv_a   vss     vss  nmos_lvt l=20n nfin=12  $ 0.14 ps from its trip on the fast inv_b edge
N2p_a  mid_a   inv_a   vdd     vdd  pmos_lvt l=20n nfin=12  $ as N2n_a
N2n_b  mid_b   inv_b   vss     vss  nmos_lvt l=20n nfin=12  $ as N2n_a
N2p_b  mid_b   inv_b   vdd     vdd  pmos_lvt l=20n nfin=12  $ as N2n_a
No1n   out     mid_b   vss     vss  nmos_lvt l=20n nfin=12  $ fast edge into four lane drivers
No1p   out     mid_b   vdd     vdd  pmos_lvt l=20n nfin=12  $ as No1n
No2n   dum     mid_a   vss     vss  nmos_lvt l=20n nfin=12  $ matches the load on mid_b
No2p   dum     mid_a   vdd     vdd  pmos_lvt l=20n nfin=12  $ matches the load on mid_b

* A bare dum node swings in less than one time step at ff, where the step
* control misses it and the loop transient stalls, so it carries 1 fF.
Cl_dum     dum     vss {1f*cfac}

* ---- wire load -------------------------------------------------------------
Cw_cpl_a   cpl_a   vss 0.15f
Cw_cpl_b   cpl_b   vss 0.15f
Cw_inv_a   inv_a   vss 0.15f
Cw_inv_b   inv_b   vss 0.15f
Cw_mid_a   mid_a   vss 0.15f
Cw_mid_b   mid_b   vss 0.15f
Cw_dum     dum     vss 0.15f
.ends phase_buffer
