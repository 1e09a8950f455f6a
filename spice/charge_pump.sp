* ----------------------------------------------------------------------------
* charge_pump.sp  zero-offset charge pump scaled from the ring bias
* ----------------------------------------------------------------------------
* Each pair steers its tail into either the mirror or the output, never to a
* rail, so the mirror carries one tail current both idle and while UP and DN
* overlap at lock, and the tail nodes never swing. Idle balance then rests on
* the mirror node sitting at the output voltage. The mirror input is two
* diodes rather than a diode beside a device gated from the output, because
* the gated device would keep sourcing half a tail current while UP empties
* the mirror.
*
* Every tail and mirror device is a stack of four copies of the replica's
* units, one fin of its l=40n tail and one fin of its slvt l=40n diode load.
* The mirror then runs at a quarter of the replica's current density and
* sits on vctrl at every corner, as vbp does, where devices of other types
* and lengths left it 15 mV above vctrl at ss and 10 mV below at ff.
.subckt charge_pump up upb dn dnb out vbn vdd vss params: fins=1

* ---- tails -----------------------------------------------------------------
Ntail_up_1  tail_up   vbn     tail_up_1 vss  nmos_lvt  l=40n nfin={fins}  $ four in series carry about 1.0 uA a fin at vctrl 0.42 V tt
Ntail_up_2  tail_up_1 vbn     tail_up_2 vss  nmos_lvt  l=40n nfin={fins}  $ as Ntail_up_1
Ntail_up_3  tail_up_2 vbn     tail_up_3 vss  nmos_lvt  l=40n nfin={fins}  $ as Ntail_up_1
Ntail_up_4  tail_up_3 vbn     vss       vss  nmos_lvt  l=40n nfin={fins}  $ as Ntail_up_1
Ntail_dn_1  tail_dn   vbn     tail_dn_1 vss  nmos_lvt  l=40n nfin={fins}  $ equal to Ntail_up_1
Ntail_dn_2  tail_dn_1 vbn     tail_dn_2 vss  nmos_lvt  l=40n nfin={fins}  $ equal to Ntail_up_1
Ntail_dn_3  tail_dn_2 vbn     tail_dn_3 vss  nmos_lvt  l=40n nfin={fins}  $ equal to Ntail_up_1
Ntail_dn_4  tail_dn_3 vbn     vss       vss  nmos_lvt  l=40n nfin={fins}  $ equal to Ntail_up_1

* ---- up pair ---------------------------------------------------------------
Nup        out      up      tail_up  vss  nmos_lvt l=20n  nfin={fins}  $ switch, stays in triode down to an output of 0.2 V
Nupb       mirror   upb     tail_up  vss  nmos_lvt l=20n  nfin={fins}  $ equal to Nup

* ---- down pair -------------------------------------------------------------
Ndn        mirror   dn      tail_dn  vss  nmos_lvt l=20n  nfin={fins}  $ equal to Nup
Ndnb       out      dnb     tail_dn  vss  nmos_lvt l=20n  nfin={fins}  $ equal to Nup

* ---- mirror ----------------------------------------------------------------
Nload_a_1   mirror    mirror  load_a_1   vdd  pmos_slvt l=40n nfin={fins}  $ four in series, the tail's density on the replica's load unit
Nload_a_2   load_a_1  mirror  load_a_2   vdd  pmos_slvt l=40n nfin={fins}  $ as Nload_a_1
Nload_a_3   load_a_2  mirror  load_a_3   vdd  pmos_slvt l=40n nfin={fins}  $ as Nload_a_1
Nload_a_4   load_a_3  mirror  vdd        vdd  pmos_slvt l=40n nfin={fins}  $ as Nload_a_1
Nload_b_1   mirror    mirror  load_b_1   vdd  pmos_slvt l=40n nfin={fins}  $ equal to Nload_a_1
Nload_b_2   load_b_1  mirror  load_b_2   vdd  pmos_slvt l=40n nfin={fins}  $ equal to Nload_a_1
Nload_b_3   load_b_2  mirror  load_b_3   vdd  pmos_slvt l=40n nfin={fins}  $ equal to Nload_a_1
Nload_b_4   load_b_3  mirror  vdd        vdd  pmos_slvt l=40n nfin={fins}  $ equal to Nload_a_1
Nsource_a_1 out       mirror  source_a_1 vdd  pmos_slvt l=40n nfin={fins}  $ unity copy of the Nload_a stack
Nsource_a_2 source_a_1 mirror source_a_2 vdd  pmos_slvt l=40n nfin={fins}  $ unity copy of the Nload_a stack
Nsource_a_3 source_a_2 mirror source_a_3 vdd  pmos_slvt l=40n nfin={fins}  $ unity copy of the Nload_a stack
Nsource_a_4 source_a_3 mirror vdd        vdd  pmos_slvt l=40n nfin={fins}  $ unity copy of the Nload_a stack
Nsource_b_1 out       mirror  source_b_1 vdd  pmos_slvt l=40n nfin={fins}  $ unity copy of the Nload_b stack
Nsource_b_2 source_b_1 mirror source_b_2 vdd  pmos_slvt l=40n nfin={fins}  $ unity copy of the Nload_b stack
Nsource_b_3 source_b_2 mirror source_b_3 vdd  pmos_slvt l=40n nfin={fins}  $ unity copy of the Nload_b stack
Nsource_b_4 source_b_3 mirror vdd        vdd  pmos_slvt l=40n nfin={fins}  $ unity copy of the Nload_b stack

* ---- wire load -------------------------------------------------------------
Cw_tail_up   tail_up    vss {0.15f*wire}
Cw_tail_dn   tail_dn    vss {0.15f*wire}
Cw_mirror    mirror     vss {0.15f*wire}
Cw_tail_up_1 tail_up_1  vss {0.15f*wire}
Cw_tail_up_2 tail_up_2  vss {0.15f*wire}
Cw_tail_up_3 tail_up_3  vss {0.15f*wire}
Cw_tail_dn_1 tail_dn_1  vss {0.15f*wire}
Cw_tail_dn_2 tail_dn_2  vss {0.15f*wire}
Cw_tail_dn_3 tail_dn_3  vss {0.15f*wire}
Cw_load_a_1  load_a_1   vss {0.15f*wire}
Cw_load_a_2  load_a_2   vss {0.15f*wire}
Cw_load_a_3  load_a_3   vss {0.15f*wire}
Cw_load_b_1  load_b_1   vss {0.15f*wire}
Cw_load_b_2  load_b_2   vss {0.15f*wire}
Cw_load_b_3  load_b_3   vss {0.15f*wire}
Cw_source_a_1 source_a_1 vss {0.15f*wire}
Cw_source_a_2 source_a_2 vss {0.15f*wire}
Cw_source_a_3 source_a_3 vss {0.15f*wire}
Cw_source_b_1 source_b_1 vss {0.15f*wire}
Cw_source_b_2 source_b_2 vss {0.15f*wire}
Cw_source_b_3 source_b_3 vss {0.15f*wire}
.ends charge_pump
