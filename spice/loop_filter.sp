* ----------------------------------------------------------------------------
* loop_filter.sp  loop capacitors on vctrl and vbp
* ----------------------------------------------------------------------------
.subckt loop_filter vctrl vbp vss
C1  vctrl  vss  {5p*cfac}
C2  vbp    vss  {0.5p*cfac}
.ends loop_filter
