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

# band search points
set point_stop    3e-9
set point_start   1.5e-9
set point_step    2p
set search_step   0.010

# 200 steps a cycle, and 1 ps after a stall
set run_step      1.25p
set retry_step    1p

# Every seed is retuned to 250 ps as the loop would retune it. From 0.5 ns
# after the start, and from each move of vctrl on, the first 0.5 ns are
# skipped and the period the ring settles to is estimated from the next three
# cycles. More than 0.5 ps away from 250 ps, vctrl moves by the band's
# measured gain. The spacing is taken over the cycles of the last 1 ns once
# every one of them lies within 1 ps of 250 ps.
set first_since   0.5e-9
set settle_skip   0.5e-9
set first_check   0.75e-9
set check_every   0.25e-9
set window        1e-9
set retune_steps  6
set run_limit     9e-9

set vdd $bench::vdd
foreach path [list [bench::path spice ring.sp] [bench::path spice divider.sp] \
        [bench::path bench decks ring_loaded.sp] [bench::path bench decks spacing_circuit.sp]] {
    bench::need $path
}

# stage outputs of every record
set outputs {v(p0)-v(n0) v(p1)-v(n1) v(p2)-v(n2) v(p3)-v(n3)}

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
# Without a wave the deck is left for a session.
proc deck {circuit band vctrl stop step {wave ""}} {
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
    set control ""
    if {$wave ne ""} {
        set control [join [list .control run [bench::stop_lines] "wrdata $wave [join $::outputs]" quit .endc] \n]
    }
    return [bench::fill spacing [dict merge [band_levels $band] [dict create \
        header     $bench::header \
        circuit    $path \
        top        $top \
        vctrl      $vctrl \
        ic         [bench::ic $nodes {vdd vddl}] \
        stop       $stop \
        step       $step \
        control    $control]]]
}

# One seed's session from the lock point: the ring is checked every
# check_every, and vctrl moves on each retune until a window settles.
# Returns stall, or the window's figures with the seed's vctrl.
proc retune {tag text wave vctrl gain low high} {
    global first_since settle_skip first_check check_every window retune_steps run_limit outputs
    set chan [bench::session_open $tag $text]
    set since $first_since
    set check [expr {$since + $settle_skip + $first_check}]
    set verb run
    set steps 0
    while {1} {
        if {$check > $run_limit} {
            bench::fail "$tag: not settled at 250 ps by [expr {$run_limit * 1e9}] ns, vctrl $vctrl V after $steps steps"
        }
        bench::session_send $chan "stop when time > $check"
        if {[bench::stalled [bench::session_send $chan $verb]]} {
            bench::session_close $chan
            return stall
        }
        set verb resume
        set reached [bench::session_time $chan]
        if {$reached < $check * (1 - 1e-6)} { bench::fail "$tag: run stopped at $reached s of $check s" }
        bench::session_send $chan "wrdata $wave [join $outputs]"
        set state [bench::figures [bench::python spacing check $wave $since $settle_skip $reached $window \
            $vctrl $gain] $tag]

        switch [dict get $state state] {
            settled {
                bench::session_close $chan
                return [dict merge $state [dict create vctrl $vctrl steps $steps stop_ns [expr {$reached * 1e9}]]]
            }
            retune {
                incr steps
                set next [format %.6f [dict get $state vctrl]]
                if {$steps > $retune_steps} {
                    bench::fail "$tag: period still [dict get $state estimate_ps] ps after $retune_steps steps of vctrl"
                }
                if {$next < $low || $next > $high} {
                    bench::fail "$tag: vctrl $next V for [dict get $state estimate_ps] ps lies outside the window"
                }
                bench::note [format "%s: %.3f ns, period %.3f ps toward %.3f ps, vctrl %.6f to %s V" $tag \
                    [expr {$reached * 1e9}] [dict get $state last_ps] [dict get $state estimate_ps] $vctrl $next]
                bench::session_send $chan "alter vctrl = $next"
                set vctrl $next
                set since $reached
                set check [expr {$since + $settle_skip + $first_check}]
            }
            wait {
                set check [expr {$reached + $check_every}]
            }
            default { bench::fail "$tag: unknown state [dict get $state state]" }
        }
        bench::session_send $chan "delete all"
    }
}

# One seed at the run step, again at the retry step after a stall.
proc retune_seed {tag text wave vctrl gain low high} {
    global run_step retry_step
    set result [retune $tag $text $wave $vctrl $gain $low $high]
    if {$result ne "stall"} { return $result }
    bench::note "$tag: stalled at maximum step $run_step"
    set text [string map [list " $run_step uic" " $retry_step uic"] $text]
    set result [retune ${tag}_retry $text $wave $vctrl $gain $low $high]
    if {$result eq "stall"} { bench::fail "$tag: stalled at maximum step $retry_step" }
    return $result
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

# ---- Job mode ----------------------------------------------------------------------

if {$job ne ""} {
    set run [bench::read_text [file join $bench::dir $job.job]]
    set values {}
    foreach key {text wave vctrl gain low high} { lappend values [dict get $run $key] }
    set result [retune_seed $job {*}$values]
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

# Gain of the band at the lock point, from the two points either side of it
lassign [split [lindex $pairs end-1] =] v_before f_before
lassign [split [lindex $pairs end] =] v_after f_after
set gain [expr {($f_after - $f_before) / ($v_after - $v_before)}]
if {!($gain < 0)} { bench::fail "band $band: gain [format %.4g $gain] Hz/V does not fall with vctrl" }
bench::note [format "band %d gain at the lock point: %.2f GHz/V" $band [expr {$gain * 1e-9}]]

# ---- Seeds ---------------------------------------------------------------------------

# Seed 0 carries no mismatch and gives the systematic figure.
set runs {}
for {set seed 0} {$seed <= $seeds} {incr seed} {
    set circuit [expr {$seed == 0 ? $nominal : [circuit $seed]}]
    dict set runs seed_$seed [dict create \
        text  [deck $circuit $band $lock $run_limit $run_step] \
        wave  [file join $bench::dir seed_$seed.txt] \
        vctrl $lock \
        gain  $gain \
        low   $low \
        high  $high]
}
set results [bench::run_specs $spacing_script $runs $jobs]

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
bench::report $figures
