* ----------------------------------------------------------------------------
* ripple.sp  transistor loop with ripple on its supply
* ----------------------------------------------------------------------------
* oscillator {{osc}}, divider {{div}}, pump {{pump}}
.include {{header}}
.include {{netlist}}
{{includes}}

* ---- kit cells placed by the bench ------------------------------------------
{{kit}}

* ---- options ----------------------------------------------------------------
* The kit flip-flops need abstol 1e-10. rshunt (1 nS from every node, 0.4 nA
* on vctrl) lets more of the BSIM-CMG loop runs through without "Timestep too
* small".
.option method=trap abstol=1e-10 rshunt=1e9

* ---- supplies ---------------------------------------------------------------
* The loop's supply has a source resistance of {{source_ohms}} Ohm. Its ripple
* starts at the enable, where the sine starts at zero.
Vdd      vdd_source 0     sin({vdd} {{ripple_amplitude}} {{ripple_hz}} {{ripple_start}})
Rsource  vdd_source vdd   {{source_ohms}}
Vddl     vddl    0  {vdd}
Vbench   vbench  0  {vdd}
Vvss     vss     0  0
{{meters}}

* ---- controls ---------------------------------------------------------------
Vpd      pd      0  0
Vhold    hold    0  0
Vband0   band0   0  {{band0}}
Vband1   band1   0  {{band1}}
Vband2   band2   0  {{band2}}
Ven      en      0  pwl(0 0 {{enable}} 0 {{enable_end}} {vdd})

* ---- reference --------------------------------------------------------------
* With a kit BUFx2 or a 1 kOhm source the transient stalled far more often,
* so the source is 50 Ohm into a buffer built from devices on the bench supply.
Vref      refsrc  0       pulse(0 {vdd} {{refdelay}} 20p 20p 1.98n 4n)
Rref      refsrc  refin   {{{refsource}}*rfac}
Nrefa_n   refmid  refin   vss     vss     nmos_lvt l=20n nfin=2  $ small first stage, light load on the source
Nrefa_p   refmid  refin   vbench  vbench  pmos_lvt l=20n nfin=2  $ as Nrefa_n
Nrefb_n   ref     refmid  vss     vss     nmos_lvt l=20n nfin=4  $ drives the detector's flip-flop clock
Nrefb_p   ref     refmid  vbench  vbench  pmos_lvt l=20n nfin=4  $ as Nrefb_n
Cw_refin  refin   vss 0.15f
Cw_refmid refmid  vss 0.15f
Cw_ref    ref     vss 0.15f

* ---- loop -------------------------------------------------------------------
{{loop}}

* ---- start at the lock point ------------------------------------------------
{{ic}}
.ic v(vdd_source)={vdd}{{meter_ic}}

* ---- analysis and saves -----------------------------------------------------
* Starting from the initial conditions skips an operating point, which the
* kit flip-flops and the behavioural latches make unreliable.
.save v(ref) v(fb) v(vctrl) v(vbp) v({{p0}}) v({{n0}}) vdd#branch {{saves}}
.tran 1p {{stop}} 0 {{step}} uic
{{control}}
.end
