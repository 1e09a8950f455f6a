* ----------------------------------------------------------------------------
* pfd.sp  reset phase-frequency detector with balanced outputs
* ----------------------------------------------------------------------------
.subckt pfd ref fb en up upb dn dnb vdd vss

* ---- flip-flops ------------------------------------------------------------
* D is tied low and the set input clears the detector, so QN is the active-high
* pump request and a single gate closes the reset loop.
xref  vss vdd ref vss vdd setn act_up DFFASRHQNx1_ASAP7_75t_R
xfb   vss vdd fb  vss vdd setn act_dn DFFASRHQNx1_ASAP7_75t_R

* ---- reset path ------------------------------------------------------------
* Two kit inverters delay the clear, so both requests stay up long enough to
* turn the pumps fully on at zero phase error and no dead zone opens.
Nr1n  clear  act_up mid_r  vss  nmos_lvt l=20n nfin=3   $ series pair of the and term
Nr2n  mid_r  act_dn vss    vss  nmos_lvt l=20n nfin=3   $ series pair of the and term
Nr3n  clear  enb    vss    vss  nmos_lvt l=20n nfin=1   $ static hold while disabled
Nr1p  clear  act_up mid_rp vdd  pmos_lvt l=20n nfin=2   $ pull-up of the and term, drives the delay chain
Nr2p  clear  act_dn mid_rp vdd  pmos_lvt l=20n nfin=2   $ pull-up of the and term, drives the delay chain
Nr3p  mid_rp enb    vdd    vdd  pmos_lvt l=20n nfin=2   $ series with the pull-up pair
xenb  vss vdd en enb INVxp33_ASAP7_75t_R
xdly1 vss vdd clear clear_d INVxp33_ASAP7_75t_R
xdly2 vss vdd clear_d setn INVxp33_ASAP7_75t_R

* ---- up outputs ------------------------------------------------------------
Nup1n  q_up   act_up vss    vss  nmos_lvt l=20n nfin=2   $ isolates the flop output
Nup1p  q_up   act_up vdd    vdd  pmos_lvt l=20n nfin=2   $ matched to Nup1n
Nup2n  up     q_up   vss    vss  nmos_lvt l=20n nfin=2   $ drives two pump gates
Nup2p  up     q_up   vdd    vdd  pmos_lvt l=20n nfin=2   $ matched to Nup2n
Nup3n  q_up   vdd    upb    vss  nmos_lvt l=20n nfin=2   $ pass gate, delay set equal to Nup2
Nup3p  q_up   vss    upb    vdd  pmos_lvt l=20n nfin=2   $ pass gate, delay set equal to Nup2
Nup4n  up     upb    vss    vss  nmos_lvt l=20n nfin=1   $ weak cross pair aligns the crossings
Nup4p  up     upb    vdd    vdd  pmos_lvt l=20n nfin=1   $ weak cross pair aligns the crossings
Nup5n  upb    up     vss    vss  nmos_lvt l=20n nfin=1   $ weak cross pair aligns the crossings
Nup5p  upb    up     vdd    vdd  pmos_lvt l=20n nfin=1   $ weak cross pair aligns the crossings

* ---- down outputs ----------------------------------------------------------
Ndn1n  q_dn   act_dn vss    vss  nmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn1p  q_dn   act_dn vdd    vdd  pmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn2n  dn     q_dn   vss    vss  nmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn2p  dn     q_dn   vdd    vdd  pmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn3n  q_dn   vdd    dnb    vss  nmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn3p  q_dn   vss    dnb    vdd  pmos_lvt l=20n nfin=2   $ mirror of the up side
Ndn4n  dn     dnb    vss    vss  nmos_lvt l=20n nfin=1   $ mirror of the up side
Ndn4p  dn     dnb    vdd    vdd  pmos_lvt l=20n nfin=1   $ mirror of the up side
Ndn5n  dnb    dn     vss    vss  nmos_lvt l=20n nfin=1   $ mirror of the up side
Ndn5p  dnb    dn     vdd    vdd  pmos_lvt l=20n nfin=1   $ mirror of the up side

* ---- wire load -------------------------------------------------------------
Cw_act_up  act_up  vss 0.15f
Cw_act_dn  act_dn  vss 0.15f
Cw_clear   clear   vss 0.15f
Cw_clear_d clear_d vss 0.15f
Cw_setn    setn    vss 0.15f
Cw_mid_r   mid_r   vss 0.15f
Cw_mid_rp  mid_rp  vss 0.15f
Cw_enb     enb     vss 0.15f
Cw_q_up    q_up    vss 0.15f
Cw_q_dn    q_dn    vss 0.15f
.ends pfd
