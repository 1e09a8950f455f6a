* ----------------------------------------------------------------------------
* replica_bias.sp  replica-feedback bias for the ring
* ----------------------------------------------------------------------------
.subckt replica_bias vctrl vbn vbp pd vdd vss

* Both replicas are half of one delay_cell side (pair 4, tail 8, loads 8 fins),
* so their currents are half a stage current and their levels track the ring.

* amplifier: vbn rises when the replica output is above vctrl
Nm1  amp_d  replica   amp_s vss nmos_slvt l=60n nfin=4   $ slvt for input range down to vctrl 0.3 V; 60n for gain
Nm2  vbn    vctrl     amp_s vss nmos_slvt l=60n nfin=4   $ matched to Nm1
Nm3  amp_s  vbn       vss   vss nmos_lvt  l=40n nfin=4   $ self-biased tail, a quarter of a ring tail
Nm4  amp_d  amp_d     amp_top vdd pmos_lvt l=60n nfin=6   $ wide, so the balanced output sits at the middle of the vbn range
Nm5  vbn    amp_d     amp_top vdd pmos_lvt l=60n nfin=6   $ mirror output

* replica setting vbn
Nm6  replica vdd      rep_s vss nmos_lvt  l=20n nfin=4   $ half of one pair device, fully on
Nm7  rep_s   vbn      vss   vss nmos_lvt  l=40n nfin=8   $ half of a ring tail
Nm8  replica replica  vdd   vdd pmos_slvt l=40n nfin=8   $ half of a diode load
Nm9  replica vctrl    vdd   vdd pmos_slvt l=40n nfin=8   $ half of a biased load, gate on vctrl

* buffer of vctrl onto vbp
Nm10 vbp     vdd      buf_s vss nmos_lvt  l=20n nfin=4   $ as Nm6
Nm11 buf_s   vbn      vss   vss nmos_lvt  l=40n nfin=8   $ as Nm7
Nm12 vbp     vbp      vdd   vdd pmos_slvt l=40n nfin=8   $ as Nm8
Nm13 vbp     vbp      vdd   vdd pmos_slvt l=40n nfin=8   $ as Nm9 with its gate on its own output, sets g_mB

* power-down
Nm14 pdb     pd       vss   vss nmos_lvt  l=20n nfin=2   $ local inverter for the pull-up
Nm15 pdb     pd       vdd   vdd pmos_lvt  l=20n nfin=2   $ as Nm14
Nm16 vbn     pd       vss   vss nmos_lvt  l=20n nfin=4   $ pulls vbn to vss and wins over the amplifier
Nm17 vbp     pdb      vdd   vdd pmos_lvt  l=20n nfin=4   $ pulls vbp to vdd
Nm18 amp_top pd       vdd   vdd pmos_lvt  l=20n nfin=4   $ header, cuts the amplifier's supply so nothing feeds vbn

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
