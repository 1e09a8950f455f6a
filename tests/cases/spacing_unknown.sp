* ----------------------------------------------------------------------------
* spacing_unknown.sp  instance of a subcircuit that is not defined
* ----------------------------------------------------------------------------
.subckt top a b vss
Xmissing a b vss nowhere
Nm1 a b vss vss nmos_lvt l=20n nfin=2
.ends top
