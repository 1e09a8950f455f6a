* ----------------------------------------------------------------------------
* div_divider.sp  converter and divider from a differential clock
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{divider}}

* ---- options ----------------------------------------------------------------
* The TSPC state node has no DC path while the clock is low, so the deck
* carries a 1 GOhm shunt on every node (under 1 nA).
.option method=trap abstol=1e-10 rshunt=1e9

* ---- sources ----------------------------------------------------------------
* The ring swing arrives through a 200 Ohm source with 20 ps edges, the two
* sides starting at opposite levels.
Vdd      vdd    0  {vdd}
Vss      vss    0  0
Vp       inp_s  0  pulse({vdd-{{swing}}} {vdd} 0 {{edge}} {{edge}} {{high}} {{period}})
Rp       inp_s  inp 200
Vn       inn_s  0  pulse({vdd} {vdd-{{swing}}} 0 {{edge}} {{edge}} {{high}} {{period}})
Rn       inn_s  inn 200

* ---- circuit ----------------------------------------------------------------
Xconv    inp inn clk vdd vss cml_to_cmos
Xdiv     clk fb vdd vss divider

* ---- analysis and saves -----------------------------------------------------
.tran 1p {{stop}} 0 {{step}}
.control
run
{{stop_lines}}
let diff = v(inp) - v(inn)
wrdata {{wave}} diff v(clk) v(fb)
quit
.endc
.end
