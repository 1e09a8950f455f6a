* ----------------------------------------------------------------------------
* blocks_kick.sp  one-shot pulses of the proportional pump on held requests
* ----------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.include {{pumps}}

* ---- options ----------------------------------------------------------------
.option method=trap

* ---- sources ----------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vbench    vbench    0  {vdd}
Vhold     hold      0  0
Vctrl     vctrl     0  {{vctrl}}
Vvbp      vbp       0  {{vbp}}
Vvbn      vbn       0  {{vbn}}

* ---- requests, 20 ps edges through 50 Ohm and a two-stage buffer ------------
* UP is held first, then DN, each far longer than the one-shot's pulse.
Vupsrc    upsrc     0  pulse(0 {vdd} {{up_at}} 20p 20p {{held}} 1)
Vupbsrc   upbsrc    0  pulse({vdd} 0 {{up_at}} 20p 20p {{held}} 1)
Vdnsrc    dnsrc     0  pulse(0 {vdd} {{dn_at}} 20p 20p {{held}} 1)
Vdnbsrc   dnbsrc    0  pulse({vdd} 0 {{dn_at}} 20p 20p {{held}} 1)
Rup       upsrc     upin   {50*rfac}
Rupb      upbsrc    upbin  {50*rfac}
Rdn       dnsrc     dnin   {50*rfac}
Rdnb      dnbsrc    dnbin  {50*rfac}
Nupa_n    upmid     upin   0      0      nmos_lvt l=20n nfin=2
Nupa_p    upmid     upin   vbench vbench pmos_lvt l=20n nfin=2
Nupb_n    up        upmid  0      0      nmos_lvt l=20n nfin=4
Nupb_p    up        upmid  vbench vbench pmos_lvt l=20n nfin=4
Nupba_n   upbmid    upbin  0      0      nmos_lvt l=20n nfin=2
Nupba_p   upbmid    upbin  vbench vbench pmos_lvt l=20n nfin=2
Nupbb_n   upb       upbmid 0      0      nmos_lvt l=20n nfin=4
Nupbb_p   upb       upbmid vbench vbench pmos_lvt l=20n nfin=4
Ndna_n    dnmid     dnin   0      0      nmos_lvt l=20n nfin=2
Ndna_p    dnmid     dnin   vbench vbench pmos_lvt l=20n nfin=2
Ndnb_n    dn        dnmid  0      0      nmos_lvt l=20n nfin=4
Ndnb_p    dn        dnmid  vbench vbench pmos_lvt l=20n nfin=4
Ndnba_n   dnbmid    dnbin  0      0      nmos_lvt l=20n nfin=2
Ndnba_p   dnbmid    dnbin  vbench vbench pmos_lvt l=20n nfin=2
Ndnbb_n   dnb       dnbmid 0      0      nmos_lvt l=20n nfin=4
Ndnbb_p   dnb       dnbmid vbench vbench pmos_lvt l=20n nfin=4

* ---- circuit ----------------------------------------------------------------
Xpumps    up upb dn dnb hold vctrl vbp vbn vdd 0 pump_filter

* ---- wire load -------------------------------------------------------------
Cw_upin   upin      0  0.15f
Cw_upmid  upmid     0  0.15f
Cw_up     up        0  0.15f
Cw_upbin  upbin     0  0.15f
Cw_upbmid upbmid    0  0.15f
Cw_upb    upb       0  0.15f
Cw_dnin   dnin      0  0.15f
Cw_dnmid  dnmid     0  0.15f
Cw_dn     dn        0  0.15f
Cw_dnbin  dnbin     0  0.15f
Cw_dnbmid dnbmid    0  0.15f
Cw_dnb    dnb       0  0.15f

* ---- analysis and saves -----------------------------------------------------
.tran 1p {{stop}} 0 {{step}}
.control
run
{{stop_lines}}
wrdata {{wave}} v(up) v(dn) v(xpumps.up_k) v(xpumps.dn_k)
quit
.endc
.end
