* ----------------------------------------------------------------------------
* jitter_cell.sp  delay cell noise at bias points over the cycle
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}

* ---- options ----------------------------------------------------------------
* ngspice runs no .noise with KLU, so the Sparse solver is named.
.option sparse

* ---- sources ----------------------------------------------------------------
Vdd      vdd      0  {vdd}

* ---- cells ------------------------------------------------------------------
* One cell per bias point, its inputs, outputs and bias held at the levels
* of the running ring. Each output is held through the sense source of its
* polarity, so the sense carries the noise current that the cells inject
* into the ring nodes.
{{copies}}

* ---- sense --------------------------------------------------------------------
Vsense_p sense_p  0      0
Vsense_n sense_n  0      0
Hsense_p out_p    0      Vsense_p 1
Hsense_n out_n    0      Vsense_n 1
Esum_a   sum_a    0      out_p 0  1
Esum     out_sum  sum_a  out_n 0  1

* ---- analysis and saves -----------------------------------------------------
.control
set filetype=ascii
noise v(out_p) {{input}} dec {{decade}} {{low}} {{high}} 1
setplot noise1
write {{raw_p}}
noise v(out_n) {{input}} dec {{decade}} {{low}} {{high}} 1
setplot noise3
write {{raw_n}}
noise v(out_sum) {{input}} dec {{decade}} {{low}} {{high}} 1
setplot noise5
write {{raw_sum}}
quit
.endc
.end
