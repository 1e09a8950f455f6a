* ----------------------------------------------------------------------------
* charge_pump.sp  zero-offset charge pump scaled from the ring bias
* ----------------------------------------------------------------------------
* Each pair steers its tail into either the mirror or the output, never to a
* rail, so the mirror carries one tail current both idle and while UP and DN
* overlap at lock, and the tail nodes never swing. Idle balance then rests on
* the mirror node sitting at the output voltage, which the load sizes set.
* The mirror input is two diodes rather than a diode beside a device gated
* from the output, because the gated device would keep sourcing half a tail
* current while UP empties the mirror.
.subckt charge_pump up upb dn dnb out vbn vdd vss params: fins=1

* ---- tails -----------------------------------------------------------------
Ntail_up   tail_up  vbn     vss      vss  nmos_lvt l=200n nfin={fins}  $ 200n brings one fin to 1.5 uA at vctrl 0.4 V tt, so the pump gives 3 uA
Ntail_dn   tail_dn  vbn     vss      vss  nmos_lvt l=200n nfin={fins}  $ equal to Ntail_up

* ---- up pair ---------------------------------------------------------------
Nup        out      up      tail_up  vss  nmos_lvt l=20n  nfin={fins}  $ switch, stays in triode down to an output of 0.2 V
Nupb       mirror   upb     tail_up  vss  nmos_lvt l=20n  nfin={fins}  $ equal to Nup

* ---- down pair -------------------------------------------------------------
Ndn        mirror   dn      tail_dn  vss  nmos_lvt l=20n  nfin={fins}  $ equal to Nup
Ndnb       out      dnb     tail_dn  vss  nmos_lvt l=20n  nfin={fins}  $ equal to Nup

* ---- mirror ----------------------------------------------------------------
Nload_a    mirror   mirror  vdd      vdd  pmos_lvt l=60n  nfin={fins}  $ 60n holds the mirror node within 10 mV of vctrl from 0.34 to 0.44 V at tt
Nload_b    mirror   mirror  vdd      vdd  pmos_lvt l=60n  nfin={fins}  $ equal to Nload_a
Nsource_a  out      mirror  vdd      vdd  pmos_lvt l=60n  nfin={fins}  $ unity copy of Nload_a
Nsource_b  out      mirror  vdd      vdd  pmos_lvt l=60n  nfin={fins}  $ unity copy of Nload_b

* ---- wire load -------------------------------------------------------------
Cw_tail_up tail_up  vss 0.15f
Cw_tail_dn tail_dn  vss 0.15f
Cw_mirror  mirror   vss 0.15f
.ends charge_pump
