* ----------------------------------------------------------------------------
* delay_cell.sp  symmetric-load differential ring stage
* ----------------------------------------------------------------------------
.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* input pair
Nm1  outn inp  tail vss nmos_lvt  l=20n nfin=192  $ 1.1 mV Vt sigma, since the pair's offset sets most of the phase spacing error
Nm2  outp inn  tail vss nmos_lvt  l=20n nfin=192  $ matched to Nm1

* tail
Nm3  tail vbn  vss  vss nmos_lvt  l=40n nfin=192  $ 24 replica tails; 40n for output resistance and low flicker

* symmetric loads
Nm4  outn outn vdd  vdd pmos_slvt l=40n nfin=192  $ diode half, 24 replica loads for a 1.1 mV Vt sigma; slvt keeps the current up at 0.3 V swing at ss
Nm5  outn vbp  vdd  vdd pmos_slvt l=40n nfin=192  $ biased half, equal to Nm4 so the load is symmetric about vbp
Nm6  outp outp vdd  vdd pmos_slvt l=40n nfin=192  $ as Nm4
Nm7  outp vbp  vdd  vdd pmos_slvt l=40n nfin=192  $ as Nm5

* load capacitance
* A fixed MOM load sets the stage delay at this current, so the band bank
* only trims it across corners.
Cl_outp outp vss {76f*cfac}
Cl_outn outn vss {76f*cfac}

* wire load
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
.ends delay_cell
