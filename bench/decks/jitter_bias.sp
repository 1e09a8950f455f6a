* ----------------------------------------------------------------------------
* jitter_bias.sp  bias operating point, slopes and noise on vbn and vbp
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
* ngspice runs no .noise with KLU, so the Sparse solver is named.
.option sparse

* ---- sources ----------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vpd      pd       0  0
Vlo      lo       0  0
Vhi      hi       0  {vdd}
Vctrl    vctrl    0  dc {{vctrl}} ac 1
Vmid     mid      0  {{middle}}

* ---- bias with idle pumps ----------------------------------------------------
Xbias    vctrl vbn vbp pd vdd 0 replica_bias
Xstart   vbn vbp pd vdd 0 bias_startup
Xpumps   lo hi lo hi lo vctrl vbp vbn vdd 0 pump_filter

* The ring loads vbn and vbp only through its gates, so four cells with
* their inputs at the middle of the swing stand in for it.
Xcell0   mid mid c0p c0n vbn vbp vdd 0 delay_cell
Xcell1   mid mid c1p c1n vbn vbp vdd 0 delay_cell
Xcell2   mid mid c2p c2n vbn vbp vdd 0 delay_cell
Xcell3   mid mid c3p c3n vbn vbp vdd 0 delay_cell

* ---- start of the operating point -----------------------------------------------
{{nodeset}}

* ---- sense --------------------------------------------------------------------
Esum_a   sum_a    0      vbn 0  1
Esum     sum      sum_a  vbp 0  1

* ---- analysis and saves -----------------------------------------------------
.control
set filetype=ascii
op
print all
dc Vctrl {{below}} {{above}} {{slope_step}}
set wr_vecnames
wrdata {{slopes}} v(vbn) v(vbp)
noise v(vbn) Vctrl dec {{decade}} {{low}} {{high}} 1
setplot noise1
write {{raw_vbn}}
noise v(vbp) Vctrl dec {{decade}} {{low}} {{high}} 1
setplot noise3
write {{raw_vbp}}
noise v(sum) Vctrl dec {{decade}} {{low}} {{high}} 1
setplot noise5
write {{raw_sum}}
quit
.endc
.end
