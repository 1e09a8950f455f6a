* ----------------------------------------------------------------------------
* div_buffer.sp  phase buffers of both polarities into lane stand-ins
* ----------------------------------------------------------------------------
* One ring pair feeds the buffers of both polarities, as in the ring, each
* into its lane stand-in on vddl. The buffers run from their own supply vddb.
.include {{header}}
.include {{netlist}}
{{kit}}

* ---- options ----------------------------------------------------------------
.option method=trap abstol=1e-10 rshunt=1e9

* ---- sources ----------------------------------------------------------------
Vdd      vdd    0  {vdd}
Vss      vss    0  0
Vddb     vddb   0  {vdd}
Vddl     vddl   0  {vdd}
Vp       inp_s  0  pulse({vdd-{{swing}}} {vdd} 0 {{edge}} {{edge}} {{high}} {{period}})
Rp       inp_s  inp 200
Vn       inn_s  0  pulse({vdd} {vdd-{{swing}}} 0 {{edge}} {{edge}} {{high}} {{period}})
Rn       inn_s  inn 200

* ---- circuit ----------------------------------------------------------------
Xbuf_p   inp inn ph_p vddb vss phase_buffer
Xbuf_n   inn inp ph_n vddb vss phase_buffer
Xlane_p  vss vddl ph_p lane_p INVx3_ASAP7_75t_R
Xlane_n  vss vddl ph_n lane_n INVx3_ASAP7_75t_R
Cw_lane_p  lane_p  vss 0.15f
Cw_lane_n  lane_n  vss 0.15f

* ---- analysis and saves -----------------------------------------------------
.tran 1p {{stop}} 0 2.5p
.control
run
{{stop_lines}}
let diff = v(inp) - v(inn)
let ib = -i(Vddb)
wrdata {{wave}} diff v(ph_p) v(ph_n) ib
quit
.endc
.end
