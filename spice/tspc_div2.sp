* ----------------------------------------------------------------------------
* tspc_div2.sp  true single-phase clock divider by two
* ----------------------------------------------------------------------------
.subckt tspc_div2 clk q qb vdd vss

* ---- precharge stage -------------------------------------------------------
N1p   s1     state  vdd    vdd  pmos_lvt l=20n nfin=2   $ series pair, needs twice the fins
N2p   x      clk    s1     vdd  pmos_lvt l=20n nfin=2   $ series pair, needs twice the fins
N1n   x      state  vss    vss  nmos_lvt l=20n nfin=1   $ pulls x low while clk is low

* ---- evaluate stage --------------------------------------------------------
N3p   y      clk    vdd    vdd  pmos_lvt l=20n nfin=1   $ precharge while clk is low
N2n   y      x      s2     vss  nmos_lvt l=20n nfin=2   $ series pair discharges y in half a cycle
N3n   s2     clk    vss    vss  nmos_lvt l=20n nfin=2   $ series pair discharges y in half a cycle

* ---- output stage ----------------------------------------------------------
N4p   state  y      vdd    vdd  pmos_lvt l=20n nfin=2   $ drives the feedback and output inverter
N4n   state  clk    s3     vss  nmos_lvt l=20n nfin=2   $ series pair matched to N4p
N5n   s3     y      vss    vss  nmos_lvt l=20n nfin=2   $ series pair matched to N4p

* ---- buffers ---------------------------------------------------------------
N6n   q      state  vss    vss  nmos_lvt l=20n nfin=1   $ restores the dynamic node
N6p   q      state  vdd    vdd  pmos_lvt l=20n nfin=2   $ twice the NMOS for equal edges
N7n   qb     q      vss    vss  nmos_lvt l=20n nfin=1   $ complement for the next stage
N7p   qb     q      vdd    vdd  pmos_lvt l=20n nfin=2   $ twice the NMOS for equal edges

* ---- wire load -------------------------------------------------------------
Cw_s1     s1     vss 0.15f
Cw_x      x      vss 0.15f
Cw_y      y      vss 0.15f
Cw_s2     s2     vss 0.15f
Cw_state  state  vss 0.15f
Cw_s3     s3     vss 0.15f
.ends tspc_div2
