#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# spacing.tcl  ring phase spacing over fixed mismatch seeds
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]
bench::init spacing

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

# band search points
set point_stop    3e-9
set point_start   1.5e-9
set point_step    2p
set search_step   0.010

# 200 steps a cycle. The spacing still drifts by about 0.1 ps a nanosecond
# after the first, as the bias settles, so the last 1.25 ns are measured.
set run_stop      3.25e-9
set run_start     2e-9
set run_step      1.25p
set retry_step    1p

set vdd $bench::vdd
foreach path [list [bench::path spice ring.sp] [bench::path spice divider.sp] \
        [bench::path bench decks ring_loaded.sp] [bench::path bench decks spacing_circuit.sp]] {
    bench::need $path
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

# ---- Procedures ----------------------------------------------------------------

proc band_levels {band} {
    set levels {}
    foreach bit {0 1 2} { dict set levels band$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}] }
    return $levels
}

# Subcircuit file of one seed; returns the name of its top copy.
proc circuit {seed} {
    global sources sigma
    set out [file join $bench::dir circuit_$seed.spice]
    set table [file join $bench::dir devices_$seed.csv]
    set result [bench::figures [bench::python spacing mismatch $out $table spacing_circuit $seed $sigma \
        {*}$sources] mismatch_$seed]
    return [list $out [dict get $result top] [dict get $result devices]]
}

# Deck text of one run: ring from its own mode, bias from the window sweep.
proc deck {circuit band vctrl stop step wave} {
    global bias_table vdd
    lassign $circuit path top
    set nodes {}
    dict for {node value} [bench::bias_at $bias_table $vctrl] {
        if {[string first . $node] >= 0} { set node xspacing.$node }
        dict set nodes $node $value
    }
    set low [expr {$vdd - 0.3}]
    foreach {node level} [list p0 $vdd n0 $low p1 $vdd n1 $low p2 $low n2 $vdd p3 $low n3 $vdd] {
        dict set nodes $node $level
    }
    return [bench::fill spacing [dict merge [band_levels $band] [dict create \
        header     $bench::header \
        circuit    $path \
        top        $top \
        vctrl      $vctrl \
        ic         [bench::ic $nodes {vdd vddl}] \
        stop       $stop \
        step       $step \
        stop_lines [bench::stop_lines] \
        wave       $wave]]]
}

# Checks of bench::ngspice on a finished batch log; true on a stall.
proc log_stalled {tag output} {
    if {[bench::stalled $output]} { return 1 }
    foreach pattern $bench::problems {
        if {[regexp -nocase $pattern $output]} { bench::fail "$tag: log reports '$pattern'" }
    }
    return 0
}

# Runs decks (tag -> text) in batch mode, at most jobs at a time; returns tag -> log.
proc run_batch {decks} {
    global jobs
    set queue [dict keys $decks]
    set running {}
    set logs {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue tag]
            set path [file join $bench::dir $tag.sp]
            bench::write_text $path [dict get $decks $tag]
            set chan [open "|ngspice -b $path 2>@1" r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list batch_read $chan]
            dict set running $chan [dict create tag $tag text "" start [clock milliseconds]]
        }
        vwait ::batch_done
        set chan $::batch_done
        set job [dict get $running $chan]
        dict unset running $chan
        set tag [dict get $job tag]
        fconfigure $chan -blocking 1
        if {[catch {close $chan} message]} { bench::fail "$tag: ngspice stopped ($message)" }
        set output [dict get $::batch_text $chan]
        dict unset ::batch_text $chan
        bench::write_text [file join $bench::dir $tag.log] $output
        set analysis ""
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $output -> seconds]} {
            set analysis ", $seconds s analysis"
        }
        bench::note "$tag: [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}] s wall$analysis"
        dict set logs $tag $output
    }
    return $logs
}
set batch_text {}
proc batch_read {chan} {
    append data [read $chan]
    dict append ::batch_text $chan $data
    if {[eof $chan]} {
        fileevent $chan readable {}
        set ::batch_done $chan
    }
}

# Runs each seed's deck, again at the finer step after a stall, and measures it.
proc run_seeds {runs} {
    global run_step retry_step run_stop run_start
    set decks {}
    dict for {tag run} $runs { dict set decks $tag [dict get $run text] }
    set logs [run_batch $decks]
    set again {}
    dict for {tag output} $logs {
        if {[log_stalled $tag $output]} {
            bench::note "$tag: stalled at maximum step $run_step"
            dict set again $tag [string map [list " $run_step uic" " $retry_step uic"] [dict get $decks $tag]]
        }
    }
    if {[dict size $again]} {
        dict for {tag output} [run_batch $again] {
            if {[log_stalled $tag $output]} { bench::fail "$tag: stalled at maximum step $retry_step" }
            dict set logs $tag $output
        }
    }
    set results {}
    dict for {tag output} $logs {
        bench::check_stop $tag $output $run_stop
        set wave [dict get $runs $tag wave]
        dict set results $tag [bench::figures [bench::python spacing measure $wave $run_start] $tag]
    }
    return $results
}

# Ring period at one band and vctrl without mismatch, from the band search deck.
set periods {}
proc ring_period {band vctrl} {
    global point_stop point_start point_step nominal periods
    if {[dict exists $periods $band,$vctrl]} { return [dict get $periods $band,$vctrl] }
    set tag point_b${band}_[string map {. _} $vctrl]
    set wave [file join $bench::dir $tag.txt]
    set output [bench::ngspice $tag [deck $nominal $band $vctrl $point_stop $point_step $wave] {1.5p}]
    bench::check_stop $tag $output $point_stop
    set result [bench::figures [bench::python spacing measure $wave $point_start] $tag]
    set period [expr {[dict get $result period_ps] * 1e-12}]
    bench::note [format "band %d at vctrl %.4f V: %.4f GHz" $band $vctrl [expr {1e-9 / $period}]]
    dict set periods $band,$vctrl $period
    return $period
}

# ---- Lock point --------------------------------------------------------------------

lassign [bench::window] low high bias_table
set middle [format %.4f [expr {0.5 * ($low + $high)}]]
set nominal [circuit 0]
bench::note "spacing circuit: [lindex $nominal 2] devices"

# Bands run slower with a higher code, so the search stops at the first band
# below 4.0 GHz at the middle of the window.
set frequencies {}
for {set band 0} {$band < 8} {incr band} {
    set frequency [expr {1.0 / [ring_period $band $middle]}]
    lappend frequencies $band=$frequency
    if {$frequency < 4e9} break
}
set band [dict get [bench::figures [bench::python tuning nearest {*}$frequencies] nearest] band]

# A higher vctrl slows the ring, so the lock point lies toward the window
# end on the side of the target. The curve steepens toward the window's top,
# where a long step would leave the ring too slow to measure, so the search
# moves in short steps until it passes 4.0 GHz.
set f_middle [expr {1.0 / [ring_period $band $middle]}]
set direction [expr {$f_middle > 4e9 ? 1 : -1}]
set pairs [list $middle=$f_middle]
set vctrl $middle
while {1} {
    set vctrl [format %.4f [expr {$vctrl + $direction * $search_step}]]
    if {$vctrl > $high || $vctrl < $low} {
        bench::fail "band $band does not reach 4.0 GHz inside its window ($pairs)"
    }
    set frequency [expr {1.0 / [ring_period $band $vctrl]}]
    lappend pairs $vctrl=$frequency
    if {($frequency - 4e9) * ($f_middle - 4e9) <= 0} break
}
if {[catch {bench::python tuning crossing {*}[lrange $pairs end-1 end]} output]} {
    bench::fail "band $band: no crossing of 4.0 GHz between [lrange $pairs end-1 end]"
}
set lock [dict get [bench::figures $output crossing] vctrl]
bench::note "lock point: band $band, vctrl $lock V"

# ---- Seeds ---------------------------------------------------------------------------

# Seed 0 carries no mismatch and gives the systematic figure.
set runs {}
for {set seed 0} {$seed <= $seeds} {incr seed} {
    set circuit [expr {$seed == 0 ? $nominal : [circuit $seed]}]
    set wave [file join $bench::dir seed_$seed.txt]
    dict set runs seed_$seed [dict create \
        wave $wave \
        text [deck $circuit $band $lock $run_stop $run_step $wave]]
}
set results [run_seeds $runs]

set figures {}
set worst {}
dict for {tag result} $results {
    set seed [string range $tag 5 end]
    bench::note [format "%s: worst %.3f ps (pair %d, %+.3f ps) over %d cycles, period %.3f ps, unscaled %.3f ps" \
        $tag [dict get $result err_ps] [dict get $result pair] [dict get $result signed_ps] \
        [dict get $result cycles] [dict get $result period_ps] [dict get $result raw_ps]]
    if {$seed == 0} {
        dict set figures systematic_ps [dict get $result err_ps]
        dict set figures period_ps [dict get $result period_ps]
    } else {
        lappend worst $seed=[dict get $result err_ps]
    }
}
dict set figures band $band
dict set figures vctrl_v $lock
if {[llength $worst]} {
    set total [bench::figures [bench::python spacing worst {*}$worst] worst]
    dict set figures err_ps [dict get $total err_ps]
    dict set figures worst_seed [dict get $total seed]
}
dict set figures seeds $seeds
dict set figures sigma_mv [expr {$sigma * 1e3}]
dict set figures cpu_s [bench::cpu_seconds]
bench::report $figures
