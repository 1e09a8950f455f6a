* ----------------------------------------------------------------------------
* blocks_pfd.sp  detector with both pumps as its load, inputs in phase
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
* The kit flip-flops need abstol 1e-10 and start from uic, since the
* detector's operating point fails with the pumps on its outputs.
.option method=trap abstol=1e-10

* ---- sources ----------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vbench    vbench    0  {vdd}
Ven       en        0  {vdd}
Vhold     hold      0  0
Vctrl     vctrl     0  {{vctrl}}
Vvbp      vbp       0  {{vbp}}
Vvbn      vbn       0  {{vbn}}

* ---- inputs, 20 ps edges through 50 Ohm and a two-stage buffer ----------------
Vref      refsrc    0  pulse(0 {vdd} {{delay}} 20p 20p {{high}} {{period}})
Rref      refsrc    refin {50*rfac}
Nrefa_n   refmid    refin  0      0      nmos_lvt l=20n nfin=2
Nrefa_p   refmid    refin  vbench vbench pmos_lvt l=20n nfin=2
Nrefb_n   ref       refmid 0      0      nmos_lvt l=20n nfin=4
Nrefb_p   ref       refmid vbench vbench pmos_lvt l=20n nfin=4
Vfb       fbsrc     0  pulse(0 {vdd} {{delay}} 20p 20p {{high}} {{period}})
Rfb       fbsrc     fbin {50*rfac}
Nfba_n    fbmid     fbin   0      0      nmos_lvt l=20n nfin=2
Nfba_p    fbmid     fbin   vbench vbench pmos_lvt l=20n nfin=2
Nfbb_n    fb        fbmid  0      0      nmos_lvt l=20n nfin=4
Nfbb_p    fb        fbmid  vbench vbench pmos_lvt l=20n nfin=4

* ---- circuit ----------------------------------------------------------------
Xpfd      ref fb en up upb dn dnb vdd 0 pfd
Xpumps    up upb dn dnb hold vctrl vbp vbn vdd 0 pump_filter

* ---- wire load -------------------------------------------------------------
Cw_refin  refin     0  0.15f
Cw_refmid refmid    0  0.15f
Cw_ref    ref       0  0.15f
Cw_fbin   fbin      0  0.15f
Cw_fbmid  fbmid     0  0.15f
Cw_fb     fb        0  0.15f
Cw_up     up        0  0.15f
Cw_upb    upb       0  0.15f
Cw_dn     dn        0  0.15f
Cw_dnb    dnb       0  0.15f

* ---- analysis and saves -----------------------------------------------------
.tran 1p {{stop}} 0 {{step}} uic
.control
run
{{stop_lines}}
wrdata {{wave}} v(ref) v(fb) v(up) v(dn)
quit
.endc
.end
