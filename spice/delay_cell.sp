* ----------------------------------------------------------------------------
* delay_cell.sp  symmetric-load differential ring stage
* ----------------------------------------------------------------------------
.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* input pair
Nm1  outn inp  tail vss nmos_lvt  l=20n nfin=8    $ full steering at 0.25 V input swing, 8 fins for a 5 mV Vt sigma
Nm2  outp inn  tail vss nmos_lvt  l=20n nfin=8    $ matched to Nm1

* tail
Nm3  tail vbn  vss  vss nmos_lvt  l=40n nfin=16   $ 40n for output resistance and low flicker

* symmetric loads
Nm4  outn outn vdd  vdd pmos_slvt l=40n nfin=16   $ diode half; slvt keeps the current up at 0.3 V swing at ss
Nm5  outn vbp  vdd  vdd pmos_slvt l=40n nfin=16   $ biased half, equal to Nm4 so the load is symmetric about vbp
Nm6  outp outp vdd  vdd pmos_slvt l=40n nfin=16   $ as Nm4
Nm7  outp vbp  vdd  vdd pmos_slvt l=40n nfin=16   $ as Nm5

* load capacitance
* A fixed MOM load sets the stage delay at this current, so the band bank
* only trims it across corners.
Cl_outp outp vss {5f*cfac}
Cl_outn outn vss {5f*cfac}

* wire load
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
.ends delay_cell
