* ----------------------------------------------------------------------------
* ring.sp  four-stage differential ring with band banks
* ----------------------------------------------------------------------------
.subckt ring p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd vss

* stages (the crossed connection closes the ring at stage 0)
Xstage0 n3 p3 p0 n0 vbn vbp vdd vss delay_cell
Xstage1 p0 n0 p1 n1 vbn vbp vdd vss delay_cell
Xstage2 p1 n1 p2 n2 vbn vbp vdd vss delay_cell
Xstage3 p2 n2 p3 n3 vbn vbp vdd vss delay_cell

* band banks
Xband0  p0 n0 band0 band1 band2 vdd vss band_load
Xband1  p1 n1 band0 band1 band2 vdd vss band_load
Xband2  p2 n2 band0 band1 band2 vdd vss band_load
Xband3  p3 n3 band0 band1 band2 vdd vss band_load

.ends ring
