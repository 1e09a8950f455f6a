* ----------------------------------------------------------------------------
* bias_ring.sp  loaded rings on forced bias, one step apart
* ----------------------------------------------------------------------------
* Each pair differs from the lock point by a step either way, in vbn, in vbp,
* or in vdd with vbn and vbp moved by their in-phase responses to it. All six
* rings run in one transient, so their start and time steps are the same and
* the settling error cancels in each difference.
.include {{header}}
.include {{netlist}}
{{kit}}
.include {{ring}}
.include {{divider}}
.include {{loaded}}

* ---- options ----------------------------------------------------------------
.option method=trap xmu=0.4

* ---- sources ----------------------------------------------------------------
Vband0   band0  0  {{band0}}
Vband1   band1  0  {{band1}}
Vband2   band2  0  {{band2}}

* ---- circuit ----------------------------------------------------------------
{{copies}}

* ---- start ------------------------------------------------------------------
{{ic}}

* ---- analysis and saves -----------------------------------------------------
.tran 1p {{stop}} 0 {{step}} uic
.control
run
{{stop_lines}}
{{saves}}
quit
.endc
.end
