* ----------------------------------------------------------------------------
* div_pfd.sp  detector driving both pumps' switches
* ----------------------------------------------------------------------------
* Every output drives one switch gate of pump_i and one of pump_p, so the
* real pumps are the load, held at a mid-range vctrl.
.include {{header}}
.include {{netlist}}
{{kit}}

* ---- options ----------------------------------------------------------------
.option method=trap abstol=1e-10

* ---- sources ----------------------------------------------------------------
* Clocks arrive through a 200 Ohm source with 20 ps edges.
Vdd      vdd    0  {vdd}
Vss      vss    0  0
Ven      en     0  {vdd}
Vref     ref_s  0  pulse(0 {vdd} {{ref_delay}} {{edge}} {{edge}} {{high}} {{period}})
Rref     ref_s  ref 200
Vfb      fb_s   0  pulse(0 {vdd} {{fb_delay}} {{edge}} {{edge}} {{high}} {{period}})
Rfb      fb_s   fb  200
Vbn      vbn    0  0.4
Vout     out    0  0.4

* ---- circuit ----------------------------------------------------------------
Xpfd     ref fb en up upb dn dnb vdd vss pfd
Xpump_i  up upb dn dnb out vbn vdd vss charge_pump fins={{pump_i}}
Xpump_p  up upb dn dnb out vbn vdd vss charge_pump fins={{pump_p}}

* ---- analysis and saves -----------------------------------------------------
* At ff a 5 ps limit stalls at the first clock edge inside the flip-flop.
.tran 1p {{stop}} 0 1p uic
.control
run
{{stop_lines}}
wrdata {{wave}} v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
quit
.endc
.end
