# Limits of the run-table tests: a max, a min, an equality and a corner-bound row.

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25
params  = { rfac = 1.0, cfac = 1.0, wire = 1 }

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125
params  = { rfac = 1.2, cfac = 1.2, wire = 1 }

[[spec]]
name   = "ring_low"
figure = "ring.fmin_ghz"
max    = 3.2
unit   = "GHz"

[[spec]]
name   = "ring_high"
figure = "ring.fmax_ghz"
min    = 4.8
unit   = "GHz"

[[spec]]
name   = "divider_fastest"
figure = "ring.div_ratio_fast"
min    = 16
max    = 16

[[spec]]
name    = "jitter"
figure  = "model.rj_ps"
max     = 4
unit    = "ps"
corners = ["tt"]

[[spec]]
name   = "damping"
figure = "model.zeta_min"
min    = 0.7

[[spec]]
name    = "spur_stretch"
figure  = "model.spur_dbc"
max     = -38
stretch = true
