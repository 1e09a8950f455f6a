#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop.tcl  transistor loop settling from a phase step
# ----------------------------------------------------------------------------

set loop_script [file normalize [info script]]
source [file join [file dirname $loop_script] .. scripts bench.tcl]
source [bench::path scripts loopdeck.tcl]
source [bench::path scripts blocks.tcl]

# A job runs the settling run, or the free and short runs, in a child
# process, logging to its own file.
set job [expr {[lindex $argv 0] eq "job" ? [lindex $argv 1] : ""}]
bench::init [expr {$job eq "" ? "loop" : $job}]

# ---- Settings ----------------------------------------------------------------

# ring points
set point_stop  3e-9
set point_step  2p
set point_retry {1.5p}

# loop run
set period      4e-9
set enable      10e-9
set step_error  250e-12
set settle_max  400e-9
set tail        10
set spur_cycles 16
set check_first 100e-9
set check_every 32e-9
# 50 steps a ring cycle, and a finer try after a stall (failure note 4.15)
set loop_steps  {5p 3p}
# The run covers the row's limit plus the spur cycles, so a loop that has
# not settled by then reads a settle time past the limit.
set loop_stop   [expr {$enable + $settle_max + ($spur_cycles + 2) * $period}]

# short transistor run from lock
set short_error  40e-12
set short_cycles 10
# A uic start leaves vbp and vbn tens of millivolts off their levels in the
# first step, and at ss the ring takes over 10 ns to come back within 0.1 %,
# so the free and short runs enable the detector at 30 ns and fail if the
# ring's mean period still moves by more than ring_settled from the feedback
# period before the last to the last.
set short_enable 30e-9
set ring_settled 1e-4

# The two-run form runs the settling run and the free and short runs as two
# jobs, LOOP_JOBS at once; 1 runs them one after another.
set jobs 2
if {[info exists ::env(LOOP_JOBS)] && $::env(LOOP_JOBS) ne ""} { set jobs $::env(LOOP_JOBS) }
if {![string is integer -strict $jobs] || $jobs < 1} { bench::fail "LOOP_JOBS '$jobs' is not a count of jobs" }

# The whole transistor loop takes about an hour a corner, so by the
# specification's rule the loop runs in two: the settling run on a
# behavioural ring and divider fitted at this corner, and ten reference
# cycles on transistors alone from lock. LOOP_FORM=whole keeps the whole
# transistor run, LOOP_FORM=settle and LOOP_FORM=short run one of the two
# alone, and LOOP_STEP_PS sets the phase step of the settling or whole run
# (a negative one puts the reference behind); all of these serve runs
# outside CI.
set form two
if {[info exists env(LOOP_FORM)] && $env(LOOP_FORM) ne ""} { set form $env(LOOP_FORM) }
if {$form ni {two whole settle short}} { bench::fail "LOOP_FORM must be two, whole, settle or short, not '$form'" }
if {[info exists env(LOOP_STEP_PS)] && $env(LOOP_STEP_PS) ne ""} {
    if {![string is double -strict $env(LOOP_STEP_PS)] || abs($env(LOOP_STEP_PS)) < 100} {
        bench::fail "LOOP_STEP_PS must be a number of ps of at least 100 either way"
    }
    set step_error [expr {$env(LOOP_STEP_PS) * 1e-12}]
}

set vdd $bench::vdd
foreach cell {ring divider pump_filter pll_core} { bench::need [bench::path spice $cell.sp] }

# ---- Loop runs -----------------------------------------------------------------------

# One ngspice session runs a loop deck in stages. It stops just before the
# enable, where the feedback edges so far give the next one and the
# reference source is moved (alter) so that its first edge leads that
# feedback edge by the step. With cycles below 0 it ends there. With
# cycles 0 it then stops every eight
# reference cycles until the fitted settling tail (loopfigures.py state)
# holds at most 1 ps at the last cycle over two of its slowest time
# constants, its static error has moved by at most 0.5 ps against the fit
# without the last tail cycles, and the spur cycles have followed the
# settle time, or the run reaches the limit. The settle time, the static
# error and the spur are taken against the fitted static error, since the
# mean of the last cycles still carries the slow pole's tail at ss. With
# cycles above 0 it runs that many reference cycles after the first edge and
# stops.
proc loop_session {name options step error cycles vectors} {
    global vdd period check_first check_every loop_stop tail spur_cycles ring_settled
    set enable [dict get $options enable]
    set wave [file join $bench::dir $name.txt]
    set chan [bench::session_open $name [loopdeck::deck {*}[dict merge $options [list step $step]]]]

    # free-running ring up to the enable
    bench::session_send $chan "stop when time > [expr {$enable - 0.2e-9}]"
    if {[bench::stalled [bench::session_send $chan run]]} {
        bench::session_close $chan
        return stall
    }
    bench::session_send $chan "wrdata $wave $vectors"
    set settled [expr {$cycles != 0 ? $ring_settled : ""}]
    set start [bench::figures [bench::python loopfigures refdelay $wave $vdd $enable $error {*}$settled] refdelay]
    bench::note [format "$name: feedback period before the enable %.2f ps, ring drift %.1e over the last, next feedback edge %s s, reference delay %s s" \
        [expr {[dict get $start fb_period] * 1e12}] [dict get $start ring_drift] [dict get $start following] \
        [dict get $start refdelay]]
    bench::session_send $chan "alter @vref\[pulse\] = \[ 0 $vdd [dict get $start refdelay] 20p 20p\
        [expr {$period / 2 - 20e-12}] $period \]"

    # free run alone, for the feedback period
    if {$cycles < 0} {
        set reached [bench::session_time $chan]
        bench::session_close $chan
        return [list $wave $reached [expr {$enable - 0.2e-9}] [dict get $start fb_period]]
    }

    # short run to a fixed stop
    if {$cycles > 0} {
        set target [expr {[dict get $start following] + ($cycles + 0.5) * $period}]
        bench::session_send $chan "delete all"
        bench::session_send $chan "stop when time > $target"
        if {[bench::stalled [bench::session_send $chan resume]]} {
            bench::session_close $chan
            return stall
        }
        bench::session_send $chan "wrdata $wave $vectors"
        set reached [bench::session_time $chan]
        bench::session_close $chan
        return [list $wave $reached $target [dict get $start fb_period]]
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
    return [list $wave $reached [expr {min($check, $loop_stop)}] [dict get $start fb_period]]
}

# Runs a session at each step of loop_steps until one goes through.
proc loop_run {name options error cycles vectors} {
    global loop_steps
    set result stall
    foreach step $loop_steps {
        set start [bench::cpu_seconds]
        set result [loop_session $name $options $step $error $cycles $vectors]
        if {$result ne "stall"} {
            bench::note "$name: max step $step, CPU time [format %.1f [expr {[bench::cpu_seconds] - $start}]] s"
            break
        }
        set stalled [regexp -inline {(?n)Timestep too small.*$} [bench::read_text [file join $bench::dir $name.log]]]
        bench::note "$name: stalled at max step $step ([lindex $stalled 0])"
    }
    if {$result eq "stall"} { bench::fail "$name: every attempt stalled" }
    lassign $result wave reached target
    if {$reached < $target * (1 - 1e-6)} { bench::fail "$name: run stopped at $reached s of $target s" }
    return $result
}

# Settling run on the behavioural ring and divider, and its figures.
proc settle_runs {options} {
    global step_error vdd enable period tail
    lassign [loop_run settle $options $step_error 0 [loopdeck::vectors p0 n0]] wave
    set lock_csv [file join $bench::dir lock.csv]
    set figures [bench::figures [bench::python loopfigures settling $wave $lock_csv $vdd $enable $period $tail] settling]
    return [dict create figures $figures]
}

# In the whole deck the transistor ring at the lock point of the ring points
# runs a few tenths of a percent off N times the reference, which over ten
# cycles outweighs the step. A free run to the enable gives its feedback
# period, and the short run starts where K_v puts the ring at N times the
# reference, in lock. Returns the ratio and the power, the trajectory and
# the short run's feedback period.
proc short_runs {options kv bias_table} {
    global short_enable short_error short_cycles period vdd
    set vlock [dict get $options vlock]
    set free_options [dict merge $options [list enable $short_enable]]
    set free_period [lindex [loop_run free $free_options $short_error -1 [loopdeck::vectors]] 3]
    set vstart [format %.5f [expr {$vlock - (16 / $period - 16 / $free_period) / $kv}]]
    bench::note [format "free: ring at %.4f GHz at %s V, short run from %s V" \
        [expr {16 / $free_period / 1e9}] $vlock $vstart]
    set short_options [dict merge $free_options [list vlock $vstart ic [bench::bias_at $bias_table $vstart]]]
    lassign [loop_run short $short_options $short_error $short_cycles [loopdeck::vectors]] wave reached target fb_period
    set lock_csv [file join $bench::dir short.csv]
    set short [bench::figures [bench::python loopfigures short $wave $lock_csv $vdd $short_enable $short_cycles] short]
    bench::note [format "short: first error %s ps, last %s ps after %d cycles, %s of the error off a cycle with a drift of %s ps a cycle, correction %s" \
        [dict get $short first_ps] [dict get $short last_ps] $short_cycles [dict get $short share] \
        [dict get $short drift_ps] [dict get $short correction]]
    if {[dict get $short correction] ne "right"} { bench::fail "short: the transistor loop corrects with the wrong sign" }
    set figures [dict create ratio [dict get $short ratio] power_mw [dict get $short power_mw]]
    return [dict create figures $figures lock_csv $lock_csv fb_period $fb_period]
}

# ---- Job mode ------------------------------------------------------------------------

if {$job ne ""} {
    set spec [bench::read_text [file join $bench::dir $job.job]]
    switch -- $job {
        settle  { set result [settle_runs [dict get $spec options]] }
        short   { set result [short_runs [dict get $spec options] [dict get $spec kv] [dict get $spec bias_table]] }
        default { bench::fail "no loop job '$job'" }
    }
    bench::write_text [file join $bench::dir $job.result] $result
    exit 0
}

# ---- Tuning window and preset ----------------------------------------------------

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

# ---- Ring points -------------------------------------------------------------------

set ring_common [dict create \
    header  $bench::header \
    netlist $bench::netlist \
    kit     [bench::kit_include $loopdeck::bench_cells] \
    ring    [bench::path spice ring.sp] \
    divider [bench::path spice divider.sp] \
    loaded  [bench::path bench decks ring_loaded.sp]]

# Ring frequency of a band at a vctrl, from the last nanosecond of the run; a
# ring that no longer runs there fails the bench.
set measured {}
proc ring_frequency {band vctrl} {
    global ring_common point_stop point_step point_retry bias_table measured
    if {[dict exists $measured $band,$vctrl]} { return [dict get $measured $band,$vctrl] }
    set tag ring_${band}_$vctrl
    set start [dict create p0 $bench::vdd n0 [expr {$bench::vdd - 0.3}] p1 $bench::vdd n1 [expr {$bench::vdd - 0.3}] \
        p2 [expr {$bench::vdd - 0.3}] n2 $bench::vdd p3 [expr {$bench::vdd - 0.3}] n3 $bench::vdd]
    set levels {}
    foreach bit {0 1 2} { dict set levels band$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}] }
    set deck [bench::fill ring_point [dict merge $ring_common $levels [dict create \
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
    return $frequency
}

# ---- Lock point ----------------------------------------------------------------------

# The band search keeps the code whose count at the preset lies nearest 64,
# so the band is the one whose ring runs nearest 4.0 GHz at the preset. The
# ring slows as the code rises, and bisection finds the two codes that
# bracket 4.0 GHz there.
set target 4.0e9
if {[ring_frequency 0 $preset] < $target} {
    set candidates 0
} elseif {[ring_frequency 7 $preset] >= $target} {
    set candidates 7
} else {
    set fast 0
    set slow 7
    while {$slow - $fast > 1} {
        set code [expr {($fast + $slow) / 2}]
        if {[ring_frequency $code $preset] >= $target} { set fast $code } else { set slow $code }
    }
    set candidates [list $fast $slow]
}
set pairs [lmap code $candidates {string cat $code = [ring_frequency $code $preset]}]
set band [dict get [bench::figures [bench::python tuning nearest {*}$pairs] nearest] band]

# The transient then starts where that band runs at 4.0 GHz, taken from
# points a fifth of the window either side of the preset, or from the window
# ends if those do not span 4.0 GHz.
set offset [expr {0.2 * ($high - $low)}]
set vctrls [list [format %.4f [expr {max($low, $preset - $offset)}]] $preset \
                 [format %.4f [expr {min($high, $preset + $offset)}]]]
set pairs [lmap vctrl $vctrls {string cat $vctrl = [ring_frequency $band $vctrl]}]
if {[catch {exec python3 [bench::path model tuning.py] crossing {*}$pairs} found]} {
    lappend vctrls $low $high
    set pairs [lmap vctrl [lsort -unique -real $vctrls] {string cat $vctrl = [ring_frequency $band $vctrl]}]
    set found [bench::python tuning crossing {*}$pairs]
}
set vlock [dict get [bench::figures $found crossing] vctrl]
bench::note "lock point where the band search locks: band $band (nearest 4.0 GHz at the preset), vctrl $vlock V"

# ---- Transistor options --------------------------------------------------------------

# bias nodes start at their DC values, vbp on the replica's output
set transistor_options [list header $bench::header netlist $bench::netlist osc tran div tran pump tran \
    vdd $vdd vlock $vlock band $band enable $enable ic [bench::bias_at $bias_table $vlock] \
    refdelay 1 stop $loop_stop control 0]

set point_params [file join $bench::dir PARAMS_point.json]
set compare_args {}

if {$form eq "whole"} {

    # ---- Whole transistor loop ----------------------------------------------------------

    lassign [loop_run loop $transistor_options $step_error 0 [loopdeck::vectors]] wave reached target fb_period
    set lock_csv [file join $bench::dir lock.csv]
    set figures [bench::figures [bench::python loopfigures figures $wave $lock_csv $vdd $enable $period $tail] figures]
    set runs "every figure from the whole transistor loop run (loop.log)"

} else {

    # ---- Settling run ---------------------------------------------------------------------

    # The model's block measurements at the lock band and vctrl also fit the
    # behavioural ring: its frequency there, K_v, K_p and the bias buffer's
    # g_mB. The detector, pumps, filter, preset and the replica that biases
    # the pumps stay on transistors.
    set blocks_start [bench::cpu_seconds]
    blocks::at_point $band $vlock $point_params -startup 0 -window [list $low $high $bias_table]
    bench::note "block measurements at the lock point, CPU time [format %.1f [expr {[bench::cpu_seconds] - $blocks_start}]] s"
    set fit [bench::figures [bench::python loopfigures ring $point_params $band $vlock] "ring fit"]
    bench::note [format "behavioural ring: %.4f GHz at %s V (%.4f GHz on the measured curve), K_v %.2f GHz/V, K_p %.2f GHz/V, g_mB %.3f mS" \
        [expr {[dict get $fit f0] / 1e9}] [dict get $fit v0] [expr {[dict get $fit f_curve] / 1e9}] \
        [expr {[dict get $fit kv] / 1e9}] [expr {[dict get $fit kp] / 1e9}] [expr {[dict get $fit gmb] * 1e3}]]
    set settle_options [dict merge $transistor_options [list osc beh div beh \
        f0 [dict get $fit f0] v0 [dict get $fit v0] kv [dict get $fit kv] kp [dict get $fit kp] gmb [dict get $fit gmb]]]

    # The settling run and the free and short runs share only the lock point
    # and the ring fit, so in the two-run form they run side by side as two
    # jobs, and the bench takes as long as the longer of them.
    switch -- $form {
        settle {
            set figures [dict get [settle_runs $settle_options] figures]
            bench::report $figures
            bench::note "figures by run: every figure from the settling run (settle.log), step [expr {$step_error * 1e12}] ps"
            bench::note "loop bench CPU time [bench::cpu_seconds] s"
            exit 0
        }
        short {
            set figures [dict get [short_runs $transistor_options [dict get $fit kv] $bias_table] figures]
            bench::report $figures
            bench::note "figures by run: every figure from the ten-cycle transistor run from lock (short.log)"
            bench::note "loop bench CPU time [bench::cpu_seconds] s"
            exit 0
        }
    }
    set short_spec [dict create options $transistor_options kv [dict get $fit kv] bias_table $bias_table]
    set specs [list settle [dict create options $settle_options] short $short_spec]
    set results [bench::run_specs $loop_script $specs $jobs]
    set short [dict get $results short]
    set figures [dict merge [dict get $results settle figures] [dict get $short figures]]
    set lock_csv [dict get $short lock_csv]
    set fb_period [dict get $short fb_period]

    # the model comparison takes the short run's errors against the settled static error
    if {[dict exists $figures spe_ps]} {
        set compare_args [list --settled-ps [dict get $figures spe_ps]]
    } else {
        set compare_args skip
        bench::note "no model comparison: the settling run gave no static error"
    }
    set runs "settle_ns spe_ps spur_dbc from the settling run (settle.log, behavioural ring and divider);\
        ratio power_mw from the ten-cycle transistor run from lock (short.log); model_err_pct against that run"
}

# ---- Model comparison -------------------------------------------------------------------

# The model is fed by the blocks measured here at the lock band and vctrl of
# this run: pump currents and g_mB across the window, the preset, the K_v and
# K_p pairs 10 mV either side, the pump's output range, C1 and C2 by AC, and
# the detector's delay and reset pulse. The bias start-up run is left out,
# since only the plant of the control logic reads it. The model then runs
# the same step, with the frequency step of the feedback period before the
# enable.
set compare_start [bench::cpu_seconds]
if {![file exists $point_params]} {
    blocks::at_point $band $vlock $point_params -startup 0 -window [list $low $high $bias_table]
}
if {$compare_args ne "skip"} {
    set comparison [bench::figures [bench::python loop compare $lock_csv $point_params --band $band \
        --fb-period $fb_period {*}$compare_args --out [file join $bench::dir model.csv]] "loop.py compare"]
    if {![dict exists $comparison model_err_pct]} { bench::fail "loop.py compare printed no model_err_pct" }
    dict set figures model_err_pct [dict get $comparison model_err_pct]
}
bench::note "model comparison CPU time [format %.1f [expr {[bench::cpu_seconds] - $compare_start}]] s"

bench::report $figures
bench::note "figures by run: $runs"
puts "figures by run: $runs"
bench::note "loop bench CPU time [bench::cpu_seconds] s"
