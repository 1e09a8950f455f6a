* ----------------------------------------------------------------------------
* band_load.sp  three-bit switched capacitor bank
* ----------------------------------------------------------------------------
.subckt band_load outp outn band0 band1 band2 vdd vss

* The switches sit at the ground end of each capacitor so their gate drive is
* the full supply whatever the ring level, and an open switch leaves only its
* small drain capacitance in series with the capacitor.

* The units are half as heavy again as the ring's scale alone would give, so
* that band 7 reaches 3.2 GHz at ff with 125 C and 0.665 V. The switches
* follow the ring's scale only, which keeps band 0's off-state load.

* bit 0
C0p  outp bp0 {18f*cfac}
C0n  outn bn0 {18f*cfac}
Nm0p bp0 band0 vss vss nmos_lvt l=20n nfin=24   $ on resistance far below 1/(2 pi f C) of the unit, scaled with the ring
Nm0n bn0 band0 vss vss nmos_lvt l=20n nfin=24   $ as Nm0p

* bit 1
C1p  outp bp1 {36f*cfac}
C1n  outn bn1 {36f*cfac}
Nm1p bp1 band1 vss vss nmos_lvt l=20n nfin=48   $ twice bit 0, same RC
Nm1n bn1 band1 vss vss nmos_lvt l=20n nfin=48   $ as Nm1p

* bit 2
C2p  outp bp2 {72f*cfac}
C2n  outn bn2 {72f*cfac}
Nm2p bp2 band2 vss vss nmos_lvt l=20n nfin=96   $ four times bit 0, same RC
Nm2n bn2 band2 vss vss nmos_lvt l=20n nfin=96   $ as Nm2p

* wire load
Cw_bp0 bp0 vss {0.15f*wire}
Cw_bn0 bn0 vss {0.15f*wire}
Cw_bp1 bp1 vss {0.15f*wire}
Cw_bn1 bn1 vss {0.15f*wire}
Cw_bp2 bp2 vss {0.15f*wire}
Cw_bn2 bn2 vss {0.15f*wire}
.ends band_load
