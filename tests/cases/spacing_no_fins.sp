* ----------------------------------------------------------------------------
* spacing_no_fins.sp  device without a fin count
* ----------------------------------------------------------------------------
.subckt top a b vss
Nm1 a b vss vss nmos_lvt l=20n
.ends top
