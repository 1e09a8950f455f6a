* ----------------------------------------------------------------------------
* one_shot.sp  pulse limiter for the proportional pump
* ----------------------------------------------------------------------------
.subckt one_shot in out outb vbn vdd vss

* ---- delay -----------------------------------------------------------------
* The falling edge of slow is starved by a copy of the pump tail and loads a
* MOM capacitor, so the pulse length goes as C over the pump current and the
* charge the pump passes in one pulse stays nearly constant over corners.
Ns1p   slow    in      vdd     vdd  pmos_lvt l=20n  nfin=1   $ fast reset once in falls
Ns1n   slow    in      starve  vss  nmos_lvt l=20n  nfin=1   $ switch of the starved edge
Nst_1  starve  vbn     st_1    vss  nmos_lvt l=40n  nfin=1   $ same stack of four as a charge_pump tail fin
Nst_2  st_1    vbn     st_2    vss  nmos_lvt l=40n  nfin=1   $ as Nst_1
Nst_3  st_2    vbn     st_3    vss  nmos_lvt l=40n  nfin=1   $ as Nst_1
Nst_4  st_3    vbn     vss     vss  nmos_lvt l=40n  nfin=1   $ as Nst_1
Cslow  slow    vss     {0.9f*cfac}
Ns2p   late    slow    vdd     vdd  pmos_lvt l=20n  nfin=1   $ squares the slow ramp
Ns2n   late    slow    vss     vss  nmos_lvt l=20n  nfin=1   $ as Ns2p
Ns3p   lateb   late    vdd     vdd  pmos_lvt l=20n  nfin=1   $ ends the pulse
Ns3n   lateb   late    vss     vss  nmos_lvt l=20n  nfin=1   $ as Ns3p

* ---- gate ------------------------------------------------------------------
Ng1p   q       in      vdd     vdd  pmos_lvt l=20n  nfin=2   $ nand of in and lateb, sized for equal edges at q
Ng2p   q       lateb   vdd     vdd  pmos_lvt l=20n  nfin=2   $ as Ng1p
Ng1n   q       in      gate_s  vss  nmos_lvt l=20n  nfin=2   $ series pair, twice the fins
Ng2n   gate_s  lateb   vss     vss  nmos_lvt l=20n  nfin=2   $ series pair, twice the fins

* ---- outputs ---------------------------------------------------------------
No1n   out     q       vss     vss  nmos_lvt l=20n  nfin=2   $ drives the pump switch gates
No1p   out     q       vdd     vdd  pmos_lvt l=20n  nfin=2   $ matched to No1n
No2n   q       vdd     outb    vss  nmos_lvt l=20n  nfin=2   $ pass gate, delay set equal to No1
No2p   q       vss     outb    vdd  pmos_lvt l=20n  nfin=2   $ pass gate, delay set equal to No1
No3n   out     outb    vss     vss  nmos_lvt l=20n  nfin=1   $ weak cross pair aligns the crossings
No3p   out     outb    vdd     vdd  pmos_lvt l=20n  nfin=1   $ weak cross pair aligns the crossings
No4n   outb    out     vss     vss  nmos_lvt l=20n  nfin=1   $ weak cross pair aligns the crossings
No4p   outb    out     vdd     vdd  pmos_lvt l=20n  nfin=1   $ weak cross pair aligns the crossings

* ---- wire load -------------------------------------------------------------
Cw_slow    slow    vss 0.15f
Cw_starve  starve  vss 0.15f
Cw_st_1    st_1    vss 0.15f
Cw_st_2    st_2    vss 0.15f
Cw_st_3    st_3    vss 0.15f
Cw_late    late    vss 0.15f
Cw_lateb   lateb   vss 0.15f
Cw_q       q       vss 0.15f
Cw_gate_s  gate_s  vss 0.15f
.ends one_shot
