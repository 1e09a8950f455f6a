* ----------------------------------------------------------------------------
* blocks_startup.sp  bias start-up from every node at zero
* ----------------------------------------------------------------------------
* pd falls at the start with hold high, so C1 settles through the preset
* while the bias comes up. With uic every node starts at zero, the supply
* too, so every capacitor starts empty and vctrl and vbp rise with the
* supply through C1 and C2, as at power-up. The ring's four stages stand here
* as an open chain with a held input: the bias sees the ring's gate load, and
* the run is not held to the ring's time step for the whole settling of C1.
* A separate ring run from the bias state found here shows that the ring runs.
.include {{header}}
.include {{netlist}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
* Gear, because trapezoidal steps stalled at ff on the falling edge of pd at
* some wire loads and not at others, with or without the source resistance.
* The bias settles with no oscillation in this deck, so gear damps nothing
* that is measured here.
.option method=gear

* ---- sources ----------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vhold     hold      0  {vdd}
Vlo       lo        0  0
Vhi       hi        0  {vdd}
Vchain_p  chain_p   0  {vdd}
Vchain_n  chain_n   0  {vdd-0.3}

* ---- power-down, a 20 ps edge through 50 Ohm --------------------------------
Vpd       pdsrc     0  pwl(0 {vdd} 20p 0)
Rpd       pdsrc     pd        {50*rfac}  $ the source resistance of the other bench inputs
Cw_pd     pd        0         0.15f      $ one wire load, as on every bench net

* ---- circuit ----------------------------------------------------------------
Xbias     vctrl vbn vbp pd vdd 0 replica_bias
Xstart    vbn vbp pd vdd 0 bias_startup
Xpumps    lo hi lo hi hold vctrl vbp vbn vdd 0 pump_filter
Xstage0   chain_p chain_n p0 n0 vbn vbp vdd 0 delay_cell
Xstage1   p0 n0 p1 n1 vbn vbp vdd 0 delay_cell
Xstage2   p1 n1 p2 n2 vbn vbp vdd 0 delay_cell
Xstage3   p2 n2 p3 n3 vbn vbp vdd 0 delay_cell

* ---- analysis and saves -----------------------------------------------------
.tran 1p {{stop}} 0 {{step}} uic
.control
run
{{stop_lines}}
wrdata {{wave}} v(vbn) v(vbp) v(vctrl) v(xbias.replica) v(xbias.amp_d) v(xbias.amp_s) v(xbias.rep_s) v(xbias.buf_s)
quit
.endc
.end
