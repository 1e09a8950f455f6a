* ----------------------------------------------------------------------------
* spacing_cells.sp  small hierarchy for the mismatch netlist tests
* ----------------------------------------------------------------------------
.subckt pair a b tail vss
Nm1 a a tail vss nmos_lvt l=20n nfin=1    $ one fin, full sigma
Nm2 b b tail vss nmos_lvt l=20n nfin=16   $ sixteen fins, a quarter of it
Cw_a a vss {0.15f*wire}
.ends pair

.subckt bank a b tail vss
Xp0 a b tail vss pair
Xp1 a b tail vss pair
Xp2 a b tail vss pair
Xp3 a b tail vss pair
+ 
.ends bank

.subckt top a b vss
Xbank0 a b t0 vss bank
Xbank1 a b t1 vss bank
Nm9 t0 a vss vss nmos_lvt l=40n
+ nfin=4
.ends top
