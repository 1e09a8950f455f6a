* preset cell for the plant generator test
.subckt vctrl_preset hold vctrl vdd vss
Rtop     vdd  tap  {30k*rfac}
Rbottom  tap  vss  {60k*rfac}
.ends vctrl_preset
