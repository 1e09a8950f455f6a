* ----------------------------------------------------------------------------
* replica_bias.sp  replica-feedback bias for the ring
* ----------------------------------------------------------------------------
.subckt replica_bias vctrl vbn vbp pd vdd vss

* The replica and the vbp buffer are copies of one delay_cell side at half
* and a sixth of its fins, with its lengths, flavours and current density,
* so both outputs sit on vctrl. The white noise of the amplifier and the
* replica reaches the ring through vbn with the full K_v, so both carry far
* more current than their gain alone would need.

* amplifier: vbn rises when the replica output is above vctrl
Nm1  amp_d   replica  amp_s   vss nmos_lvt  l=120n nfin=96   $ lvt, so Nm2 stays saturated at the window top where vbn is lowest
Nm2  vbn     vctrl    amp_s   vss nmos_lvt  l=120n nfin=96   $ matched to Nm1
Nm3  amp_s   vbn      vss     vss nmos_lvt  l=40n  nfin=96   $ self-biased tail, half a ring tail
Nm4  amp_d   amp_d    amp_top vdd pmos_lvt  l=60n  nfin=144  $ wide, so the balanced output sits at the middle of the vbn range
Nm5  vbn     amp_d    amp_top vdd pmos_lvt  l=60n  nfin=144  $ mirror output

* replica setting vbn
Nm6  replica vdd      rep_s   vss nmos_lvt  l=20n  nfin=96   $ one pair device, fully on
Nm7  rep_s   vbn      vss     vss nmos_lvt  l=40n  nfin=96   $ half a ring tail
Nm8  replica replica  vdd     vdd pmos_slvt l=40n  nfin=96   $ diode load
Nm9  replica vctrl    vdd     vdd pmos_slvt l=40n  nfin=96   $ biased load, gate on vctrl

* buffer of vctrl onto vbp
* g_mB sets the loop's zero, so pump_p and C2 scale with these fins.
Nm10 vbp     vdd      buf_s   vss nmos_lvt  l=20n  nfin=32   $ as Nm6
Nm11 buf_s   vbn      vss     vss nmos_lvt  l=40n  nfin=32   $ as Nm7
Nm12 vbp     vbp      vdd     vdd pmos_slvt l=40n  nfin=32   $ as Nm8
Nm13 vbp     vbp      vdd     vdd pmos_slvt l=40n  nfin=32   $ as Nm9 with its gate on its own output

* power-down
Nm14 pdb     pd       vss     vss nmos_lvt  l=20n  nfin=2    $ local inverter for the pull-up
Nm15 pdb     pd       vdd     vdd pmos_lvt  l=20n  nfin=2    $ as Nm14
Nm16 vbn     pd       vss     vss nmos_lvt  l=20n  nfin=4    $ pulls vbn to vss while Nm18 is off
Nm17 vbp     pdb      vdd     vdd pmos_lvt  l=20n  nfin=4    $ pulls vbp to vdd
Nm18 amp_top pd       vdd     vdd pmos_lvt  l=20n  nfin=96   $ header, cuts the amplifier's supply so nothing feeds vbn

* wire load
Cw_amp_d   amp_d   vss {0.15f*wire}
Cw_amp_s   amp_s   vss {0.15f*wire}
Cw_amp_top amp_top vss {0.15f*wire}
Cw_replica replica vss {0.15f*wire}
Cw_rep_s   rep_s   vss {0.15f*wire}
Cw_buf_s   buf_s   vss {0.15f*wire}
Cw_pdb     pdb     vss {0.15f*wire}
Cw_vbn     vbn     vss {0.15f*wire}
Cw_vbp     vbp     vss {0.15f*wire}
.ends replica_bias
