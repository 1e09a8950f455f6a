#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# lanes.tcl  phase spacing at the lane loads over mismatch seeds
# ----------------------------------------------------------------------------

set lanes_script [file normalize [info script]]
source [file join [file dirname $lanes_script] .. scripts bench.tcl]

# A job retunes one seed in a child process, logging to its own file.
set job [expr {[lindex $argv 0] eq "job" ? [lindex $argv 1] : ""}]
bench::init [expr {$job eq "" ? "lanes" : $job}]

# ---- Settings ----------------------------------------------------------------

# sigma and seeds of the spacing bench
set sigma         0.015
set seeds         [expr {$bench::corner eq "ss" ? 30 : 0}]
set jobs          2

# Seed count and parallel runs may be set for runs outside signoff; the
# results do not depend on the number of parallel runs.
if {[info exists ::env(LANES_JOBS)] && [string is integer -strict $::env(LANES_JOBS)]} {
    set jobs [expr {max(1, min(3, $::env(LANES_JOBS)))}]
}
if {[info exists ::env(LANES_SEEDS)] && [string is integer -strict $::env(LANES_SEEDS)]} {
    set seeds [expr {max(0, $::env(LANES_SEEDS))}]
}

# instance of the circuit in the deck, and the ring below it
set instance      xlanes
set ring_path     xlanes.xcore.xring
set circuit_top   lanes_circuit
set deck_name     lanes
set supplies      {vdd vddl vlane}

source [file join [file dirname $lanes_script] .. scripts retune.tcl]

# The routes start from the clamped pattern, and at ss lane 3 read 7.7 ps of
# spacing error in the first cycle after the release and 0.6 ps in the
# second. The first check after the release therefore comes 0.75 ns later
# than the spacing bench's, so that the window starts 0.7 ns after the
# release. A move of vctrl leaves the routes as they were, and the check
# after it comes as in the spacing bench.
set first_check   1.5e-9

set circuit_files [list [bench::path spice ring.sp] [bench::path spice divider.sp] \
    [bench::path bench decks ring_loaded.sp] [bench::path bench decks spacing_circuit.sp] \
    [bench::path bench decks lanes_distribution.sp] [bench::path bench decks lanes_circuit.sp]]
bench::need {*}$circuit_files

# stage outputs of every record, and the phase buffer outputs and the inputs
# of lanes 0 and 3, by the stem of their eight nodes
set outputs {v(p0)-v(n0) v(p1)-v(n1) v(p2)-v(n2) v(p3)-v(n3)}
set lane_nodes {buffer xlanes.ph near near far far}

# ---- Lane figures ------------------------------------------------------------------

# Spacing at the phase buffer outputs and the inputs of lanes 0 and 3, and the
# lane drivers' power, over the window in which the ring settled at 250 ps.
proc settled_figures {chan tag from to} {
    global lane_nodes vdd measures
    set figures {}
    dict for {lane stem} $lane_nodes {
        set wave [file join $bench::dir ${tag}_$lane.txt]
        set vectors [lmap phase {0 1 2 3 4 5 6 7} { string cat v( $stem $phase ) }]
        bench::session_send $chan "wrdata $wave [join $vectors]"
        set result [bench::figures [bench::python lanes spacing $wave $from $to $vdd] $tag]
        foreach name {err_ps signed_ps pair cycles} { dict set figures ${lane}_$name [dict get $result $name] }
    }

    incr measures
    set name lane_current_$measures
    set output [bench::session_send $chan "meas tran $name avg i(vlane) from=$from to=$to"]
    if {![regexp "(?n)^$name\\s*=\\s*(\\S+)" $output -> current] || ![string is double -strict $current]} {
        bench::fail "$tag: no mean lane driver current from $from to $to s"
    }
    dict set figures power_mw [dict get [bench::figures [bench::python lanes power $current $vdd] $tag] power_mw]
    return $figures
}

# .nodeset lines of the spacing circuit carried over to the lanes circuit;
# nodes of the INVx3 stand-ins, which the lanes circuit lacks, are dropped.
proc lanes_nodeset {text} {
    set names {xspacing.xload.xcore. xlanes.xcore. xspacing.xload.ph xlanes.ph xspacing.xbias. xlanes.xbias.
        xspacing.xstart. xlanes.xstart.}
    set values {}
    foreach {-> node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $text] {
        set node [string map $names $node]
        if {![string match xspacing.* $node]} { lappend values "v($node)=$value" }
    }
    set lines {}
    for {set index 0} {$index < [llength $values]} {incr index 6} {
        lappend lines ".nodeset [join [lrange $values $index [expr {$index + 5}]]]"
    }
    return [join $lines \n]
}

# ---- Job mode ----------------------------------------------------------------------

if {$job ne ""} {
    set run [bench::read_text [file join $bench::dir $job.job]]
    set result [retune_seed $job $run]
    bench::cpu_step $job
    dict set result cpu_s [bench::cpu_seconds]
    bench::write_text [file join $bench::dir $job.result] $result
    exit 0
}

# kit cells of the lane and interpolator stand-ins, when the netlist lacks them
set sources [list $bench::netlist {*}$circuit_files]
set kit [bench::kit_text {INVx3_ASAP7_75t_R INVx2_ASAP7_75t_R}]
if {$kit ne ""} {
    set kit_path [file join $bench::dir kit_cells.spice]
    bench::write_text $kit_path "* bench-only kit cells, written by bench/lanes.tcl\n$kit"
    lappend sources $kit_path
}

# ---- Lock point --------------------------------------------------------------------

# The lock point is the spacing bench's, found on its circuit with the INVx3
# lane stand-ins, whose band search costs about two thirds of that on the
# lanes circuit (85 against 137 CPU s at tt). Every seed is then retuned to 250 ps on the lanes circuit.
set lanes_names [list $instance $ring_path $circuit_top $deck_name $supplies]
set instance      xspacing
set ring_path     xspacing.xload.xcore.xring
set circuit_top   spacing_circuit
set deck_name     spacing
set supplies      {vdd vddl}
lock_point

lassign $lanes_names instance ring_path circuit_top deck_name supplies
set nodeset [lanes_nodeset $nodeset]
set nominal [circuit 0]
bench::note "$circuit_top: [lindex $nominal 2] devices, [llength [regexp -all -inline {v\(} $nodeset]] nodes set"

# ---- Seeds ---------------------------------------------------------------------------

set runs [seed_runs]
set results [bench::run_specs $lanes_script $runs $jobs]
bench::cpu_step seeds
if {[dict size $results] != $seeds + 1} { bench::fail "[dict size $results] seed results of [expr {$seeds + 1}]" }

set far {}
set near {}
set buffer {}
set ring {}
dict for {tag result} $results {
    set seed [string range $tag 5 end]
    bench::note [format "%s: far lane %.3f ps (pair %d, %+.3f ps), near lane %.3f ps (pair %d, %+.3f ps),\
        phase buffers %.3f ps (pair %d, %+.3f ps), ring %.3f ps, over %d cycles to %.2f ns, period %.3f ps,\
        lane drivers %.3f mW, vctrl %.6f V after %d steps" \
        $tag [dict get $result far_err_ps] [dict get $result far_pair] [dict get $result far_signed_ps] \
        [dict get $result near_err_ps] [dict get $result near_pair] [dict get $result near_signed_ps] \
        [dict get $result buffer_err_ps] [dict get $result buffer_pair] [dict get $result buffer_signed_ps] \
        [dict get $result err_ps] [dict get $result far_cycles] [dict get $result stop_ns] \
        [dict get $result period_ps] [dict get $result power_mw] [dict get $result vctrl] [dict get $result steps]]
    if {$seed == 0} {
        set nominal_result $result
    } else {
        lappend far $seed=[dict get $result far_err_ps]
        lappend near $seed=[dict get $result near_err_ps]
        lappend buffer $seed=[dict get $result buffer_err_ps]
        lappend ring $seed=[dict get $result err_ps]
    }
}

# Without seeds, as at tt and ff, the figures are those of the circuit
# without mismatch.
set figures {}
if {[llength $far]} {
    set worst [bench::figures [bench::python spacing worst {*}$far] worst]
    dict set figures err_ps [dict get $worst err_ps]
    dict set figures worst_seed [dict get $worst seed]
    dict set figures err_near_ps [dict get [bench::figures [bench::python spacing worst {*}$near] worst] err_ps]
    dict set figures err_buffer_ps [dict get [bench::figures [bench::python spacing worst {*}$buffer] worst] err_ps]
    dict set figures ring_err_ps [dict get [bench::figures [bench::python spacing worst {*}$ring] worst] err_ps]
} else {
    dict set figures err_ps [dict get $nominal_result far_err_ps]
    dict set figures err_near_ps [dict get $nominal_result near_err_ps]
    dict set figures err_buffer_ps [dict get $nominal_result buffer_err_ps]
    dict set figures ring_err_ps [dict get $nominal_result err_ps]
}
dict set figures power_mw [dict get $nominal_result power_mw]
dict set figures systematic_ps [dict get $nominal_result far_err_ps]
dict set figures period_ps [dict get $nominal_result period_ps]
dict set figures band $band
dict set figures vctrl_v $lock
dict set figures seeds $seeds
dict set figures sigma_mv [expr {$sigma * 1e3}]
dict set figures cpu_s [bench::cpu_seconds]
bench::note "cpu: total [dict get $figures cpu_s] s"
bench::report $figures
