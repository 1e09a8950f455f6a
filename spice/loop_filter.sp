* ----------------------------------------------------------------------------
* loop_filter.sp  loop capacitors on vctrl and vbp
* ----------------------------------------------------------------------------
* Both capacitors return to vdd, because the ring follows vdd minus vctrl and
* a filter on vss would let supply noise tune the ring with the full K_v.
.subckt loop_filter vctrl vbp vdd
C1  vctrl  vdd  {15p*cfac}     $ 9.5 MHz and damping 1.28 at tt by the continuous formulas, so ff keeps 0.8 per cycle
C2  vbp    vdd  {2.9p*cfac}    $ grown with g_mB, so f_p3 stays at 61 MHz at ss, 5.4 times the bandwidth of band 0
.ends loop_filter
