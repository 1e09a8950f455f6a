* loop filter cell for the plant generator test
.subckt loop_filter vctrl vbp vss
C1  vctrl  vss  {8p*cfac}
C2  vbp    vss  {0.6p*cfac}
.ends loop_filter
