#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# spacing.tcl  ring phase spacing over fixed mismatch seeds
# ----------------------------------------------------------------------------

set spacing_script [file normalize [info script]]
source [file join [file dirname $spacing_script] .. scripts bench.tcl]

# A job retunes one seed in a child process, logging to its own file.
set job [expr {[lindex $argv 0] eq "job" ? [lindex $argv 1] : ""}]
bench::init [expr {$job eq "" ? "spacing" : $job}]

# ---- Settings ----------------------------------------------------------------

# 15 mV on one fin, divided by the square root of the fin count
set sigma         0.015
set seeds         [expr {$bench::corner eq "ss" ? 30 : 0}]
set jobs          1

# Seed count and parallel runs may be set for runs outside signoff; the
# results do not depend on the number of parallel runs.
if {[info exists ::env(SPACING_JOBS)] && [string is integer -strict $::env(SPACING_JOBS)]} {
    set jobs [expr {max(1, min(3, $::env(SPACING_JOBS)))}]
}
if {[info exists ::env(SPACING_SEEDS)] && [string is integer -strict $::env(SPACING_SEEDS)]} {
    set seeds [expr {max(0, $::env(SPACING_SEEDS))}]
}

# instance of the circuit in the deck, and the ring below it
set instance      xspacing
set ring_path     xspacing.xload.xcore.xring
set circuit_top   spacing_circuit
set deck_name     spacing
set supplies      {vdd vddl}

source [file join [file dirname $spacing_script] .. scripts retune.tcl]

foreach path [list [bench::path spice ring.sp] [bench::path spice divider.sp] \
        [bench::path bench decks ring_loaded.sp] [bench::path bench decks spacing_circuit.sp]] {
    bench::need $path
}

# stage outputs of every record
set outputs {v(p0)-v(n0) v(p1)-v(n1) v(p2)-v(n2) v(p3)-v(n3)}

# ---- Job mode ----------------------------------------------------------------------

if {$job ne ""} {
    set run [bench::read_text [file join $bench::dir $job.job]]
    set result [retune_seed $job $run]
    bench::cpu_step $job
    dict set result cpu_s [bench::cpu_seconds]
    bench::write_text [file join $bench::dir $job.result] $result
    exit 0
}

# kit cells of the lane stand-ins, when the netlist lacks them
set sources [list $bench::netlist [bench::path spice ring.sp] [bench::path spice divider.sp] \
    [bench::path bench decks ring_loaded.sp] [bench::path bench decks spacing_circuit.sp]]
set kit [bench::kit_text {INVx3_ASAP7_75t_R}]
if {$kit ne ""} {
    set kit_path [file join $bench::dir kit_cells.spice]
    bench::write_text $kit_path "* bench-only kit cells, written by bench/spacing.tcl\n$kit"
    lappend sources $kit_path
}

# ---- Lock point --------------------------------------------------------------------

lock_point

# ---- Seeds ---------------------------------------------------------------------------

set runs [seed_runs]
set results [bench::run_specs $spacing_script $runs $jobs]
bench::cpu_step seeds

set figures {}
set worst {}
set scaled {}
set retuned {}
set steps 0
dict for {tag result} $results {
    set seed [string range $tag 5 end]
    bench::note [format "%s: worst %.3f ps (pair %d, %+.3f ps) over %d cycles to %.2f ns, period %.3f ps\
        (worst cycle %.3f ps off), scaled %.3f ps, vctrl %.6f V after %d steps" \
        $tag [dict get $result err_ps] [dict get $result pair] [dict get $result signed_ps] \
        [dict get $result cycles] [dict get $result stop_ns] [dict get $result period_ps] \
        [dict get $result period_worst_ps] [dict get $result scaled_ps] [dict get $result vctrl] \
        [dict get $result steps]]
    set steps [expr {max($steps, [dict get $result steps])}]
    if {$seed == 0} {
        dict set figures systematic_ps [dict get $result err_ps]
        dict set figures period_ps [dict get $result period_ps]
    } else {
        lappend worst $seed=[dict get $result err_ps]
        lappend scaled $seed=[dict get $result scaled_ps]
        lappend retuned [dict get $result vctrl]
    }
}
dict set figures band $band
dict set figures vctrl_v $lock
if {[llength $worst]} {
    set total [bench::figures [bench::python spacing worst {*}$worst] worst]
    dict set figures err_ps [dict get $total err_ps]
    dict set figures worst_seed [dict get $total seed]
    dict set figures scaled_ps [dict get [bench::figures [bench::python spacing worst {*}$scaled] worst] err_ps]
    set retuned [lsort -real $retuned]
    dict set figures vctrl_low_v [lindex $retuned 0]
    dict set figures vctrl_high_v [lindex $retuned end]
    dict set figures vctrl_spread_mv [format %.2f [expr {([lindex $retuned end] - [lindex $retuned 0]) * 1e3}]]
}
dict set figures steps_max $steps
dict set figures seeds $seeds
dict set figures sigma_mv [expr {$sigma * 1e3}]
dict set figures cpu_s [bench::cpu_seconds]
bench::note "cpu: total [dict get $figures cpu_s] s"
bench::report $figures
