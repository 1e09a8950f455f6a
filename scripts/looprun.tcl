#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# looprun.tcl  lock point and staged runs of the transistor loop
# ----------------------------------------------------------------------------

if {[info exists ::looprun::settings]} { return }
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] loopdeck.tcl]

# The procedures read the bench's settings from one dict, given by
# looprun::configure: vdd, period, check_first, check_every, loop_stop, tail,
# spur_cycles, ring_settled, free_extensions, short_error, loop_steps,
# point_stop, point_step and point_retry.
namespace eval looprun {
    variable settings {}

    # ring points of the lock point search
    variable ring_common {}
    variable bias_table  {}
    variable measured    {}
    variable swings      {}
}

proc looprun::configure {args} {
    variable settings
    set settings [dict merge $settings $args]
}

# ---- Loop runs ---------------------------------------------------------------------

# One ngspice session runs a loop deck in stages. With a clamp in the
# options it first stops at its end and opens the clamps. It stops just
# before the enable, where the feedback edges so far give the next one and
# the reference source is moved (alter) so that its first edge leads that
# feedback edge by the step. With cycles below 0 (the free run) it runs on
# instead, a feedback period at a time, until the ring holds its period,
# and ends there. With cycles 0 it then stops every eight reference cycles
# until the fitted settling tail (loopfigures.py state) holds at most 1 ps
# at the last cycle over two of its slowest time constants, its static
# error has moved by at most 0.5 ps against the fit without the last tail
# cycles, and the spur cycles have followed the settle time, or the run
# reaches the limit. The settle time, the static
# error and the spur are taken against the fitted static error, since the
# mean of the last cycles still carries the slow pole's tail at ss. With
# cycles above 0 it runs that many reference cycles after the first edge and
# stops, or on to the time until in the options where that is given; a
# record in the options (a file and its vectors) is written beside the wave.
proc looprun::session {name options step error cycles vectors} {
    variable settings
    dict with settings {}
    set enable [dict get $options enable]
    set wave [file join $bench::dir $name.txt]
    set deck_options [dict merge $options [list step $step]]
    if {[dict exists $options deck_enable]} { dict set deck_options enable [dict get $options deck_enable] }
    set chan [bench::session_open $name [loopdeck::deck {*}$deck_options]]

    # clamped start, then the free-running ring up to the enable
    set command run
    if {[dict exists $options clamp]} {
        bench::session_send $chan "stop when time > [dict get $options clamp]"
        if {[bench::stalled [bench::session_send $chan run]]} {
            bench::session_close $chan
            return stall
        }
        foreach release [loopdeck::release_commands] { bench::session_send $chan $release }
        bench::session_send $chan "delete all"
        set command resume
    }
    bench::session_send $chan "stop when time > [expr {$enable - 0.2e-9}]"
    if {[bench::stalled [bench::session_send $chan $command]]} {
        bench::session_close $chan
        return stall
    }

    # free run alone: the feedback period, and the enable once the ring holds
    # its period, one feedback period further at a time
    if {$cycles < 0} {
        set stop [expr {$enable - 0.2e-9}]
        for {set extension 0} {1} {incr extension} {
            bench::session_send $chan "wrdata $wave $vectors"
            set start [bench::figures [bench::python loopfigures refdelay $wave $vdd $stop $error] refdelay]
            set drift [dict get $start ring_drift]
            bench::note [format "$name at %.2f ns: feedback period %.2f ps, ring drift %.1e over the last" \
                [expr {$stop * 1e9}] [expr {[dict get $start fb_period] * 1e12}] $drift]
            if {abs($drift) <= $ring_settled} break
            if {$extension == $free_extensions} {
                bench::fail "$name: the ring's period still moves by $drift after $extension feedback periods more"
            }
            set stop [expr {$stop + [dict get $start fb_period]}]
            bench::session_send $chan "delete all"
            bench::session_send $chan "stop when time > $stop"
            if {[bench::stalled [bench::session_send $chan resume]]} {
                bench::session_close $chan
                return stall
            }
        }
        set reached [bench::session_time $chan]
        bench::session_close $chan
        return [list $wave $reached $stop [dict get $start fb_period] [dict get $start following]]
    }

    bench::session_send $chan "wrdata $wave $vectors"
    set settled [expr {$cycles != 0 ? $ring_settled : ""}]
    set start [bench::figures [bench::python loopfigures refdelay $wave $vdd $enable $error {*}$settled] refdelay]
    bench::note [format "$name: feedback period before the enable %.2f ps, ring drift %.1e over the last, next feedback edge %s s, reference delay %s s" \
        [expr {[dict get $start fb_period] * 1e12}] [dict get $start ring_drift] [dict get $start following] \
        [dict get $start refdelay]]
    bench::session_send $chan "alter @vref\[pulse\] = \[ 0 $vdd [dict get $start refdelay] 20p 20p\
        [expr {$period / 2 - 20e-12}] $period \]"

    # short run to a fixed stop
    if {$cycles > 0} {
        set target [expr {[dict get $start following] + ($cycles + 0.5) * $period}]
        if {[dict exists $options until]} { set target [dict get $options until] }
        bench::session_send $chan "delete all"
        bench::session_send $chan "stop when time > $target"
        if {[bench::stalled [bench::session_send $chan resume]]} {
            bench::session_close $chan
            return stall
        }
        bench::session_send $chan "wrdata $wave $vectors"
        if {[dict exists $options record]} {
            bench::session_send $chan "wrdata [join [dict get $options record]]"
        }
        set reached [bench::session_time $chan]
        bench::session_close $chan
        return [list $wave $reached $target [dict get $start fb_period] [dict get $start following]]
    }

    # loop closed, checked in stages
    set check [expr {$enable + $check_first}]
    while {1} {
        bench::session_send $chan "delete all"
        if {$check < $loop_stop} { bench::session_send $chan "stop when time > $check" }
        if {[bench::stalled [bench::session_send $chan resume]]} {
            bench::session_close $chan
            return stall
        }
        bench::session_send $chan "wrdata $wave $vectors"
        set reached [bench::session_time $chan]
        set state [bench::figures [bench::python loopfigures state $wave $vdd $enable $tail $spur_cycles] state]
        set text [dict get $state state]
        if {[dict exists $state settled]} {
            append text " from [format %.1f [expr {[dict get $state settled] * 1e9}]] ns,\
                static error [dict get $state static_ps] ps, [dict get $state remaining_ps] ps left,\
                moved [dict get $state move_ps] ps"
        }
        bench::note "$name at [format %.1f [expr {$reached * 1e9}]] ns: $text"
        if {[dict get $state state] eq "settled" || $check >= $loop_stop} break
        set check [expr {$check + $check_every}]
    }
    bench::session_close $chan
    return [list $wave $reached [expr {min($check, $loop_stop)}] [dict get $start fb_period] [dict get $start following]]
}

# Runs a session at each of steps until one goes through, and logs its CPU
# time under label; returns the session's result with the step used.
proc looprun::run {name label options error cycles vectors steps} {
    set start [bench::cpu_seconds]
    set result stall
    foreach step $steps {
        set result [looprun::session $name $options $step $error $cycles $vectors]
        if {$result ne "stall"} {
            bench::note "$name: max step $step"
            break
        }
        set stalled [regexp -inline {(?n)Timestep too small.*$} [bench::read_text [file join $bench::dir $name.log]]]
        bench::note "$name: stalled at max step $step ([lindex $stalled 0])"
    }
    bench::note "cpu: $label [format %.1f [expr {[bench::cpu_seconds] - $start}]] s"
    if {$result eq "stall"} { bench::fail "$name: every attempt stalled" }
    lassign $result wave reached target
    if {$reached < $target * (1 - 1e-6)} { bench::fail "$name: run stopped at $reached s of $target s" }
    return [list {*}$result $step]
}

# Free run of the whole transistor deck to the enable, whose detector stays
# off; returns its feedback period and the enable for the short runs.
proc looprun::free_run {options} {
    variable settings
    dict with settings {}
    set options [dict merge $options [list deck_enable 1]]
    lassign [looprun::run free "free run" $options $short_error -1 [loopdeck::vectors p0 n0] $loop_steps] \
        wave reached stop fb_period
    return [list $fb_period [format %.4e [expr {$stop + 0.2e-9}]]]
}

# Ring frequency of a band at a vctrl, from the last nanosecond of the run; a
# ring that no longer runs there fails the bench.
proc looprun::ring_frequency {band vctrl} {
    variable settings
    variable ring_common
    variable bias_table
    variable measured
    variable swings
    dict with settings {}
    if {[dict exists $measured $band,$vctrl]} { return [dict get $measured $band,$vctrl] }
    set tag ring_${band}_$vctrl
    set start [dict create p0 $bench::vdd n0 [expr {$bench::vdd - 0.3}] p1 $bench::vdd n1 [expr {$bench::vdd - 0.3}] \
        p2 [expr {$bench::vdd - 0.3}] n2 $bench::vdd p3 [expr {$bench::vdd - 0.3}] n3 $bench::vdd]
    set levels {}
    foreach bit {0 1 2} { dict set levels band$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}] }
    set deck [bench::fill loop_ring_point [dict merge $ring_common $levels [dict create \
        vctrl      $vctrl \
        ic         [bench::ic [dict merge [bench::bias_at $bias_table $vctrl] $start] {vdd vddl}] \
        stop       $point_stop \
        step       $point_step \
        stop_lines [bench::stop_lines] \
        wave       [file join $bench::dir $tag.txt]]]]
    bench::check_stop $tag [bench::ngspice $tag $deck $point_retry] $point_stop
    set point [bench::figures [bench::python tuning point [file join $bench::dir $tag.txt]] $tag]
    if {[dict get $point ring_ghz] <= 0} { bench::fail "$tag: the ring does not run in its last nanosecond" }
    bench::note "band $band vctrl $vctrl: [dict get $point ring_ghz] GHz, swing [dict get $point swing_mv] mV"
    set frequency [expr {[dict get $point ring_ghz] * 1e9}]
    dict set measured $band,$vctrl $frequency
    dict set swings $band,$vctrl [expr {[dict get $point swing_mv] * 1e-3}]
    return $frequency
}

# ---- Lock point --------------------------------------------------------------------

# Tuning window, preset, and the band and vctrl where the band search locks,
# with the ring's swing there for the clamped start; logs each step's CPU
# time as the loop bench does. Returns a dict of low, high, bias_table,
# preset, band, vlock, ring_swing and points (vctrl to frequency of the
# band's ring points).
proc looprun::lock_point {} {
    variable ring_common
    variable bias_table
    variable measured
    variable swings
    set measured {}
    set swings {}

    # tuning window and preset
    set step_start [bench::cpu_seconds]
    lassign [bench::window] low high bias_table

    set deck [bench::fill loop_preset [dict create \
        header  $bench::header \
        netlist $bench::netlist \
        ring    [bench::path spice ring.sp] \
        pumps   [bench::path spice pump_filter.sp]]]
    set output [bench::ngspice preset $deck]
    if {![regexp {(?n)^vpreset = (\S+)} $output -> preset] || ![string is double -strict $preset]} {
        bench::fail "preset: no vctrl"
    }
    set preset [format %.4f $preset]
    bench::note "preset: vctrl $preset V with hold high, window $low to $high V"
    bench::note "cpu: window and preset [format %.1f [expr {[bench::cpu_seconds] - $step_start}]] s"

    set ring_common [dict create \
        header  $bench::header \
        netlist $bench::netlist \
        kit     [bench::kit_include $loopdeck::bench_cells] \
        ring    [bench::path spice ring.sp] \
        divider [bench::path spice divider.sp] \
        loaded  [bench::path bench decks ring_loaded.sp]]

    # The band search keeps the code whose count at the preset lies nearest 64,
    # so the band is the one whose ring runs nearest 4.0 GHz at the preset. The
    # ring slows as the code rises, and bisection finds the two codes that
    # bracket 4.0 GHz there.
    set step_start [bench::cpu_seconds]
    set target 4.0e9
    if {[looprun::ring_frequency 0 $preset] < $target} {
        set candidates 0
    } elseif {[looprun::ring_frequency 7 $preset] >= $target} {
        set candidates 7
    } else {
        set fast 0
        set slow 7
        while {$slow - $fast > 1} {
            set code [expr {($fast + $slow) / 2}]
            if {[looprun::ring_frequency $code $preset] >= $target} { set fast $code } else { set slow $code }
        }
        set candidates [list $fast $slow]
    }
    set pairs [lmap code $candidates {string cat $code = [looprun::ring_frequency $code $preset]}]
    set band [dict get [bench::figures [bench::python tuning nearest {*}$pairs] nearest] band]
    bench::note "cpu: ring points [format %.1f [expr {[bench::cpu_seconds] - $step_start}]] s"

    # The transient then starts where that band runs at 4.0 GHz, taken from
    # points a fifth of the window either side of the preset, or from the window
    # ends if those do not span 4.0 GHz.
    set step_start [bench::cpu_seconds]
    set offset [expr {0.2 * ($high - $low)}]
    set vctrls [list [format %.4f [expr {max($low, $preset - $offset)}]] $preset \
                     [format %.4f [expr {min($high, $preset + $offset)}]]]
    set pairs [lmap vctrl $vctrls {string cat $vctrl = [looprun::ring_frequency $band $vctrl]}]
    if {[catch {exec python3 [bench::path model tuning.py] crossing {*}$pairs} found]} {
        lappend vctrls $low $high
        set pairs [lmap vctrl [lsort -unique -real $vctrls] {string cat $vctrl = [looprun::ring_frequency $band $vctrl]}]
        set found [bench::python tuning crossing {*}$pairs]
    }
    set vlock [dict get [bench::figures $found crossing] vctrl]
    bench::note "lock point where the band search locks: band $band (nearest 4.0 GHz at the preset), vctrl $vlock V"
    bench::note "cpu: lock point [format %.1f [expr {[bench::cpu_seconds] - $step_start}]] s"

    # swing of the band's ring point nearest the lock point, for the clamped start
    set nearest ""
    dict for {key swing} $swings {
        lassign [split $key ,] code vctrl
        if {$code == $band && ($nearest eq "" || abs($vctrl - $vlock) < abs($nearest - $vlock))} {
            set nearest $vctrl
            set ring_swing $swing
        }
    }
    bench::note "ring swing [format %.1f [expr {$ring_swing * 1e3}]] mV at $nearest V in band $band"

    set points {}
    dict for {key frequency} $measured {
        lassign [split $key ,] code vctrl
        if {$code == $band} { dict set points $vctrl $frequency }
    }
    return [dict create low $low high $high bias_table $bias_table preset $preset band $band vlock $vlock \
        ring_swing $ring_swing points $points]
}
