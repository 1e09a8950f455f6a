#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ring.tcl  ring oscillator tuning bands across their windows
# ----------------------------------------------------------------------------

set ring_script [file normalize [info script]]
source [file join [file dirname $ring_script] .. scripts bench.tcl]

# A job runs one transient of the bench in a child process, logging to its own file.
set job [expr {[lindex $argv 0] eq "job" ? [lindex $argv 1] : ""}]
bench::init [expr {$job eq "" ? "ring" : $job}]
source [bench::path scripts ring_runs.tcl]
if {$job ne ""} { run_job $job }

# RING_CURVE=1 adds the middle of every window, the K_p pairs and g_mB at the
# lock point, for the tuning plot; the rows need only the window ends.
set curve 0
if {[info exists ::env(RING_CURVE)] && $::env(RING_CURVE) ne ""} { set curve $::env(RING_CURVE) }
if {$curve ni {0 1}} { bench::fail "RING_CURVE '$curve' is neither 0 nor 1" }
set common [common_values]

# ---- Tuning window -----------------------------------------------------------

lassign [bench::window] low high bias_table
bench::cpu_step window

# ---- Bands across the window ---------------------------------------------------

set figures [band_sweep $ring_script $low $high $bias_table $curve $curve]
bench::cpu_step tuning_points

# ---- Bias output conductance at the lock point ------------------------------------

if {$curve && [dict exists $figures lock_vctrl_v]} {
    set deck [bench::fill ring_gmb [dict create \
        header  $bench::header \
        netlist $bench::netlist \
        ring    [bench::path spice ring.sp] \
        vctrl   [dict get $figures lock_vctrl_v]]]
    set output [bench::ngspice gmb $deck]
    if {![regexp {(?n)^gmb = (\S+)} $output -> gmb] || ![string is double -strict $gmb] || $gmb <= 0} {
        bench::fail "gmb: no conductance"
    }
    dict set figures gmb_us [format %.4g [expr {$gmb * 1e6}]]
    bench::cpu_step gmb
} elseif {$curve} {
    bench::note "no band reaches 4.0 GHz inside its window, g_mB not taken"
}

# ---- Figures ---------------------------------------------------------------------------

set total [bench::cpu_seconds]
bench::note "cpu: total $total s"
dict set figures ring_cpu_s $total
bench::report $figures
