* ----------------------------------------------------------------------------
* divider.sp  divide-by-16 chain of TSPC stages
* ----------------------------------------------------------------------------
.subckt divider clk fb vdd vss
xdiv1  clk     div2    div2b   vdd vss tspc_div2
xdiv2  div2    div4    div4b   vdd vss tspc_div2
xdiv3  div4    div8    div8b   vdd vss tspc_div2
xdiv4  div8    fb      fbb     vdd vss tspc_div2

* ---- wire load -------------------------------------------------------------
Cw_div2   div2   vss 0.15f
Cw_div2b  div2b  vss 0.15f
Cw_div4   div4   vss 0.15f
Cw_div4b  div4b  vss 0.15f
Cw_div8   div8   vss 0.15f
Cw_div8b  div8b  vss 0.15f
Cw_fbb    fbb    vss 0.15f
.ends divider
