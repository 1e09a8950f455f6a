# ----------------------------------------------------------------------------
# measure_signoff_limits.toml  limits subset for the results table test
# ----------------------------------------------------------------------------

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.735
temp    = -40

[[spec]]
name   = "ring_high"
figure = "ring.fmax_ghz"
min    = 4.8
unit   = "GHz"
about  = "Highest ring frequency over all bands"

[[spec]]
name   = "lock"
figure = "loop.settle_ns"
max    = 400
unit   = "ns"
about  = "Transistor loop settles from a preset phase error"

[[spec]]
name   = "ratio"
figure = "loop.ratio"
min    = 16
max    = 16
about  = "Ring cycles per reference cycle once locked"

[[spec]]
name   = "static_phase"
figure = "loop.spe_ps"
min    = -20
max    = 20
unit   = "ps"
about  = "Static phase error, reference to feedback, no mismatch"

[[spec]]
name   = "spur"
figure = "loop.spur_dbc"
max    = -32
unit   = "dBc"
about  = "Reference spur"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 20
unit    = "mW"
corners = ["tt"]
reason  = "the specification gives power at the typical corner"
about   = "Loop and phase buffers at 4 GHz, lane distribution excluded"

[[spec]]
name    = "jitter"
figure  = "model.rj_ps"
max     = 4
unit    = "ps"
corners = ["tt"]
reason  = "the specification gives random jitter at the typical corner"
about   = "Integrated random jitter 10 kHz to 100 MHz, estimate from ISF and device noise"

[[spec]]
name    = "spur_stretch"
figure  = "loop.spur_dbc"
max     = -38
unit    = "dBc"
stretch = true
about   = "Reference spur, stretch"

[[spec]]
name    = "lane_spacing"
figure  = "lanes.err_ps"
max     = 3
unit    = "ps"
stretch = true
about   = "Worst phase-spacing error at the farthest lane"
