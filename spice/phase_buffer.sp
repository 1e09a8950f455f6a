* ----------------------------------------------------------------------------
* phase_buffer.sp  differential to CMOS phase output buffer
* ----------------------------------------------------------------------------
.subckt phase_buffer inp inn out vdd vss

* ---- amplifier a (load balance) --------------------------------------------
* Amplifier a and its inverters drive nothing; with swapped inputs they give
* inp and inn the same gate and Miller load. The halves are not cross-coupled
* because an equal-strength latch between mid_a and mid_b stalled the loop
* transient at its flips (duty cycle 47.7 % without it, 50.2 % with it, tt).
Na1    amp_a   inp     tail_a  vss  nmos_lvt l=20n nfin=2   $ pair gain at 0.15 V swing
Na2    dio_a   inn     tail_a  vss  nmos_lvt l=20n nfin=2   $ equal to Na1
Na3    tail_a  vdd     vss     vss  nmos_lvt l=20n nfin=2   $ triode tail, no bias port
Npa1   dio_a   dio_a   vdd     vdd  pmos_lvt l=20n nfin=2   $ mirror input
Npa2   amp_a   dio_a   vdd     vdd  pmos_lvt l=20n nfin=2   $ unity copy of Npa1

* ---- amplifier b (signal path) ---------------------------------------------
Nb1    amp_b   inn     tail_b  vss  nmos_lvt l=20n nfin=2   $ equal to Na1
Nb2    dio_b   inp     tail_b  vss  nmos_lvt l=20n nfin=2   $ equal to Na1
Nb3    tail_b  vdd     vss     vss  nmos_lvt l=20n nfin=2   $ equal to Na3
Npb1   dio_b   dio_b   vdd     vdd  pmos_lvt l=20n nfin=2   $ equal to Npa1
Npb2   amp_b   dio_b   vdd     vdd  pmos_lvt l=20n nfin=2   $ equal to Npa2

* ---- output stage ----------------------------------------------------------
Ni1n   mid_a   amp_a   vss     vss  nmos_lvt l=20n nfin=1   $ equal to Ni2n, balances amp_a
Ni1p   mid_a   amp_a   vdd     vdd  pmos_lvt l=20n nfin=1   $ equal to Ni2p, balances amp_a
Ni2n   mid_b   amp_b   vss     vss  nmos_lvt l=20n nfin=1   $ first gain stage, light load on amp_b
Ni2p   mid_b   amp_b   vdd     vdd  pmos_lvt l=20n nfin=1   $ as Ni2n
No1n   out     mid_b   vss     vss  nmos_lvt l=20n nfin=2   $ drives the lane input
No1p   out     mid_b   vdd     vdd  pmos_lvt l=20n nfin=2   $ drives the lane input
No2n   dum     mid_a   vss     vss  nmos_lvt l=20n nfin=2   $ matches the load on mid_b
No2p   dum     mid_a   vdd     vdd  pmos_lvt l=20n nfin=2   $ matches the load on mid_b

* ---- wire load -------------------------------------------------------------
Cw_tail_a  tail_a  vss 0.15f
Cw_tail_b  tail_b  vss 0.15f
Cw_amp_a   amp_a   vss 0.15f
Cw_amp_b   amp_b   vss 0.15f
Cw_dio_a   dio_a   vss 0.15f
Cw_dio_b   dio_b   vss 0.15f
Cw_mid_a   mid_a   vss 0.15f
Cw_mid_b   mid_b   vss 0.15f
Cw_dum     dum     vss 0.15f
.ends phase_buffer
