* ----------------------------------------------------------------------------
* pfd.sp  reset phase-frequency detector with balanced outputs
* ----------------------------------------------------------------------------
.subckt pfd ref fb en up upb dn dnb vdd vss

* ---- flip-flops ------------------------------------------------------------
xref  vss vdd ref vdd resetn vdd qn_ref DFFASRHQNx1_ASAP7_75t_R
xfb   vss vdd fb  vdd resetn vdd qn_fb  DFFASRHQNx1_ASAP7_75t_R

* ---- reset path ------------------------------------------------------------
* The two inverters stretch the reset so both pulses reach full swing at the
* pump gates at zero phase error, which removes the dead zone.
xboth vss vdd qn_ref qn_fb both   NOR2xp33_ASAP7_75t_R
xd1   vss vdd both   both_1       INVxp33_ASAP7_75t_R
xd2   vss vdd both_1 both_2       INVxp33_ASAP7_75t_R
xenb  vss vdd en     enb          INVxp33_ASAP7_75t_R
xrst  vss vdd both_2 enb resetn   NOR2x1_ASAP7_75t_R

* ---- up outputs ------------------------------------------------------------
Nup1n  q_up   qn_ref vss    vss  nmos_lvt l=20n nfin=2   $ restores the flop's weak QN
Nup1p  q_up   qn_ref vdd    vdd  pmos_lvt l=20n nfin=2   $ matched to Nup1n
Nup2n  upb    q_up   vss    vss  nmos_lvt l=20n nfin=2   $ drives two pump gates
Nup2p  upb    q_up   vdd    vdd  pmos_lvt l=20n nfin=2   $ matched to Nup2n
Nup3n  q_up   vdd    up     vss  nmos_lvt l=20n nfin=2   $ pass gate, delay set equal to Nup2
Nup3p  q_up   vss    up     vdd  pmos_lvt l=20n nfin=2   $ pass gate, delay set equal to Nup2
Nup4n  up     upb    vss    vss  nmos_lvt l=20n nfin=1   $ weak cross pair aligns the crossings
Nup4p  up     upb    vdd    vdd  pmos_lvt l=20n nfin=1   $ weak cross pair aligns the crossings
Nup5n  upb    up     vss    vss  nmos_lvt l=20n nfin=1   $ weak cross pair aligns the crossings
Nup5p  upb    up     vdd    vdd  pmos_lvt l=20n nfin=1   $ weak cross pair aligns the crossings

* ---- down outputs ----------------------------------------------------------
Ndn1n  q_dn   qn_fb  vss    vss  nmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn1p  q_dn   qn_fb  vdd    vdd  pmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn2n  dnb    q_dn   vss    vss  nmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn2p  dnb    q_dn   vdd    vdd  pmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn3n  q_dn   vdd    dn     vss  nmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn3p  q_dn   vss    dn     vdd  pmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn4n  dn     dnb    vss    vss  nmos_lvt l=20n nfin=1   $ mirror of the up side
Ndn4p  dn     dnb    vdd    vdd  pmos_lvt l=20n nfin=1   $ mirror of the up side
Ndn5n  dnb    dn     vss    vss  nmos_lvt l=20n nfin=1   $ mirror of the up side
Ndn5p  dnb    dn     vdd    vdd  pmos_lvt l=20n nfin=1   $ mirror of the up side

* ---- wire load -------------------------------------------------------------
Cw_qn_ref  qn_ref  vss 0.15f
Cw_qn_fb   qn_fb   vss 0.15f
Cw_both    both    vss 0.15f
Cw_both_1  both_1  vss 0.15f
Cw_both_2  both_2  vss 0.15f
Cw_enb     enb     vss 0.15f
Cw_resetn  resetn  vss 0.15f
Cw_q_up    q_up    vss 0.15f
Cw_q_dn    q_dn    vss 0.15f
.ends pfd
