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

# short transistor runs from lock
set short_error  40e-12
set short_cycles 10
# The uic start kicks vbp and vbn by tens of millivolts, and at ss the ring
# took over 10 ns to come back within 0.1 % (failure note 4.22). The free and
# short runs clamp the ring at a full-swing pattern, and vbp and vbn at their
# levels, for short_clamp and then release them. The ring's mean period must
# then move by at most ring_settled from the feedback period before the last
# to the last. The free run stops at short_enable and runs on one feedback
# period at a time, at most free_extensions times, until it does; the short
# runs enable the detector where it did, and fail if their ring still moves.
# The plates of the bands switched off start from the ring's swing
# (loopdeck::plate_levels).
set short_clamp     2.5e-9
set short_enable    12e-9
set free_extensions 6
set ring_settled    1e-4

# The two-run form runs the block measurements beside the free run, then the
# settling run beside the three short runs, as jobs LOOP_JOBS at once; 1 runs
# them one after another. All four go at once by default, because the loop
# bench is the last to finish in a signoff run and its jobs then have the
# cores to themselves.
set jobs 4
if {[info exists ::env(LOOP_JOBS)] && $::env(LOOP_JOBS) ne ""} { set jobs $::env(LOOP_JOBS) }
if {![string is integer -strict $jobs] || $jobs < 1} { bench::fail "LOOP_JOBS '$jobs' is not a count of jobs" }

# The whole transistor loop takes about an hour a corner, so by the
# specification's rule the loop runs in two: the settling run on a
# behavioural ring and divider fitted at this corner, and ten reference
# cycles on transistors alone from lock, three times. LOOP_FORM=whole keeps
# the whole transistor run, LOOP_FORM=settle and LOOP_FORM=short run one of
# the two alone, and LOOP_STEP_PS sets the phase step of the settling or
# whole run (a negative one puts the reference behind); all of these serve
# runs outside CI.
set form two
if {[info exists env(LOOP_FORM)] && $env(LOOP_FORM) ne ""} { set form $env(LOOP_FORM) }
if {$form ni {two whole settle short}} { bench::fail "LOOP_FORM must be two, whole, settle or short, not '$form'" }
set settling [expr {$form in {two settle}}]
set shorts   [expr {$form in {two short}}]
if {[info exists env(LOOP_STEP_PS)] && $env(LOOP_STEP_PS) ne ""} {
    if {![string is double -strict $env(LOOP_STEP_PS)] || abs($env(LOOP_STEP_PS)) < 100} {
        bench::fail "LOOP_STEP_PS must be a number of ps of at least 100 either way"
    }
    set step_error [expr {$env(LOOP_STEP_PS) * 1e-12}]
}

set vdd $bench::vdd
foreach cell {ring divider pump_filter pll_core} { bench::need [bench::path spice $cell.sp] }

# ---- Loop runs -----------------------------------------------------------------------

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
# stops.
proc loop_session {name options step error cycles vectors} {
    global vdd period check_first check_every loop_stop tail spur_cycles ring_settled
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
        global free_extensions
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
        bench::session_send $chan "delete all"
        bench::session_send $chan "stop when time > $target"
        if {[bench::stalled [bench::session_send $chan resume]]} {
            bench::session_close $chan
            return stall
        }
        bench::session_send $chan "wrdata $wave $vectors"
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
proc loop_run {name label options error cycles vectors steps} {
    set start [bench::cpu_seconds]
    set result stall
    foreach step $steps {
        set result [loop_session $name $options $step $error $cycles $vectors]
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

# Settling run on the behavioural ring and divider, and its figures.
proc settle_run {options} {
    global step_error vdd enable period tail loop_steps
    lassign [loop_run settle "settling run" $options $step_error 0 [loopdeck::vectors p0 n0] $loop_steps] wave
    set lock_csv [file join $bench::dir lock.csv]
    set figures [bench::figures [bench::python loopfigures settling $wave $lock_csv $vdd $enable $period $tail] settling]
    return [dict create figures $figures]
}

# Free run of the whole transistor deck to the enable, whose detector stays
# off; returns its feedback period and the enable for the short runs.
proc free_run {options} {
    global short_error loop_steps
    set options [dict merge $options [list deck_enable 1]]
    lassign [loop_run free "free run" $options $short_error -1 [loopdeck::vectors p0 n0] $loop_steps] \
        wave reached stop fb_period
    return [list $fb_period [format %.4e [expr {$stop + 0.2e-9}]]]
}

# One short run from vstart with the given phase step (plus, minus or zero);
# returns its figures, trajectory, feedback period, first feedback edge and
# step.
proc short_run {name options vstart bias_table steps} {
    global short_error short_cycles vdd
    set enable [dict get $options enable]
    set error [dict get {short_plus 1 short_minus -1 short_zero 0} $name]
    set options [dict merge $options [list vlock $vstart ic [bench::bias_at $bias_table $vstart]]]
    lassign [loop_run $name "short run [string range $name 6 end]" $options [expr {$error * $short_error}] \
        $short_cycles [loopdeck::vectors p0 n0] $steps] wave reached target fb_period following step
    set csv [file join $bench::dir $name.csv]
    set figures [bench::figures [bench::python loopfigures short $wave $csv $vdd $enable $short_cycles] $name]
    bench::note [format "$name: first error %s ps, last %s ps after %d cycles, %s of the error off a cycle with a drift of %s ps a cycle, correction %s" \
        [dict get $figures first_ps] [dict get $figures last_ps] $short_cycles [dict get $figures share] \
        [dict get $figures drift_ps] [dict get $figures correction]]
    return [dict create figures $figures csv $csv fb_period $fb_period following $following step $step]
}

# ---- Job mode ------------------------------------------------------------------------

if {$job ne ""} {
    set spec [bench::read_text [file join $bench::dir $job.job]]
    switch -- $job {
        blocks {
            set start [bench::cpu_seconds]
            blocks::at_point [dict get $spec band] [dict get $spec vlock] [dict get $spec params] -startup 0 \
                -window [dict get $spec window]
            bench::note "cpu: block measurements [format %.1f [expr {[bench::cpu_seconds] - $start}]] s"
            set result [dict get $spec params]
        }
        free    { set result [free_run [dict get $spec options]] }
        settle  { set result [settle_run [dict get $spec options]] }
        short_plus - short_minus - short_zero {
            set result [short_run $job [dict get $spec options] [dict get $spec vstart] [dict get $spec bias_table] \
                [dict get $spec steps]]
        }
        default { bench::fail "no loop job '$job'" }
    }
    bench::write_text [file join $bench::dir $job.result] $result
    exit 0
}

# ---- Tuning window and preset ----------------------------------------------------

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
set swings {}
proc ring_frequency {band vctrl} {
    global ring_common point_stop point_step point_retry bias_table measured swings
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

# ---- Lock point ----------------------------------------------------------------------

# The band search keeps the code whose count at the preset lies nearest 64,
# so the band is the one whose ring runs nearest 4.0 GHz at the preset. The
# ring slows as the code rises, and bisection finds the two codes that
# bracket 4.0 GHz there.
set step_start [bench::cpu_seconds]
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
bench::note "cpu: ring points [format %.1f [expr {[bench::cpu_seconds] - $step_start}]] s"

# The transient then starts where that band runs at 4.0 GHz, taken from
# points a fifth of the window either side of the preset, or from the window
# ends if those do not span 4.0 GHz.
set step_start [bench::cpu_seconds]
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

# ---- Transistor options --------------------------------------------------------------

# bias nodes start at their DC values, vbp on the replica's output
set transistor_options [list header $bench::header netlist $bench::netlist osc tran div tran pump tran \
    vdd $vdd vlock $vlock band $band enable $enable ic [bench::bias_at $bias_table $vlock] \
    refdelay 1 stop $loop_stop control 0]
set short_options [dict merge $transistor_options [list enable $short_enable clamp $short_clamp swing $ring_swing]]

set point_params [file join $bench::dir PARAMS_point.json]
set blocks_spec [dict create band $band vlock $vlock params $point_params window [list $low $high $bias_table]]

if {$form eq "whole"} {

    # ---- Whole transistor loop ----------------------------------------------------------

    lassign [loop_run loop "whole loop run" $transistor_options $step_error 0 [loopdeck::vectors] $loop_steps] \
        wave reached target fb_period
    set lock_csv [file join $bench::dir lock.csv]
    set figures [bench::figures [bench::python loopfigures figures $wave $lock_csv $vdd $enable $period $tail] figures]
    bench::run_specs $loop_script [list blocks $blocks_spec] $jobs
    set comparison [bench::figures [bench::python loop compare $lock_csv $point_params --band $band \
        --fb-period $fb_period --out [file join $bench::dir model.csv]] "loop.py compare"]
    if {![dict exists $comparison model_err_pct]} { bench::fail "loop.py compare printed no model_err_pct" }
    dict set figures model_err_pct [dict get $comparison model_err_pct]
    bench::report $figures
    bench::note "figures by run: every figure from the whole transistor loop run (loop.log)"
    bench::note "cpu: total [bench::cpu_seconds] s"
    exit 0
}

# ---- Block measurements and free run ------------------------------------------------------

# The model's block measurements at the lock band and vctrl also fit the
# behavioural ring: its frequency there, K_v, K_p and the bias buffer's
# g_mB. The detector, pumps, filter, preset and the replica that biases the
# pumps stay on transistors. The free run of the whole transistor deck needs
# only the lock point, so it runs beside them.
set specs [list blocks $blocks_spec]
if {$shorts} { lappend specs free [dict create options $short_options] }
set results [bench::run_specs $loop_script $specs $jobs]
set fit [bench::figures [bench::python loopfigures ring $point_params $band $vlock] "ring fit"]
bench::note [format "behavioural ring: %.4f GHz at %s V (%.4f GHz on the measured curve), K_v %.2f GHz/V, K_p %.2f GHz/V, g_mB %.3f mS" \
    [expr {[dict get $fit f0] / 1e9}] [dict get $fit v0] [expr {[dict get $fit f_curve] / 1e9}] \
    [expr {[dict get $fit kv] / 1e9}] [expr {[dict get $fit kp] / 1e9}] [expr {[dict get $fit gmb] * 1e3}]]
set settle_options [dict merge $transistor_options [list osc beh div beh \
    f0 [dict get $fit f0] v0 [dict get $fit v0] kv [dict get $fit kv] kp [dict get $fit kp] gmb [dict get $fit gmb]]]

# In the whole deck the transistor ring at the lock point of the ring points
# runs a few tenths of a percent off N times the reference, which over ten
# cycles outweighs the step, so the short runs start where K_v puts the
# free run's ring at N times the reference, in lock.
if {$shorts} {
    lassign [dict get $results free] free_period short_enable
    dict set short_options enable $short_enable
    bench::note "free: short runs enabled at [format %.2f [expr {$short_enable * 1e9}]] ns"
    set vstart [format %.5f [expr {$vlock - (16 / $period - 16 / $free_period) / [dict get $fit kv]}]]
    bench::note [format "free: ring at %.4f GHz at %s V, short runs from %s V" [expr {16 / $free_period / 1e9}] $vlock $vstart]
}

# ---- Settling run and short runs ------------------------------------------------------------

# The settling run and the three short runs share only the lock point and
# the ring fit, so they run side by side. The short runs, with a step of
# each sign and none, must reach the enable in one state, so a run that went
# through at a larger step than another is run again at the smaller one.
set short_names {short_plus short_minus short_zero}
set specs {}
if {$settling} { lappend specs settle [dict create options $settle_options] }
if {$shorts} {
    foreach name $short_names {
        lappend specs $name [dict create options $short_options vstart $vstart bias_table $bias_table steps $loop_steps]
    }
}
set results [bench::run_specs $loop_script $specs $jobs]
set figures [expr {$settling ? [dict get $results settle figures] : {}}]
if {$settling && [dict exists $figures spe_ps]} {
    set leak [expr {$vlock / 1e9}]
    bench::note [format "rshunt: 1 nS from vctrl draws %.2f nA, which holds the static error %.2f ps off against I_cp1 %.3f uA" \
        [expr {$leak * 1e9}] [expr {-$leak * $period / [dict get $fit icp1] * 1e12}] [expr {[dict get $fit icp1] * 1e6}]]
}
if {!$shorts} {
    bench::report $figures
    bench::note "figures by run: every figure from the settling run (settle.log), step [expr {$step_error * 1e12}] ps"
    bench::note "cpu: total [bench::cpu_seconds] s"
    exit 0
}
set steps [lmap name $short_names {dict get $results $name step}]
set finest [lindex $loop_steps [tcl::mathfunc::max {*}[lmap step $steps {lsearch -exact $loop_steps $step}]]]
set again {}
foreach name $short_names step $steps {
    if {$step ne $finest} {
        lappend again $name [dict create options $short_options vstart $vstart bias_table $bias_table steps [list $finest]]
    }
}
if {[llength $again] > 0} {
    bench::note "short runs at max steps $steps: [dict keys $again] again at $finest"
    set results [dict merge $results [bench::run_specs $loop_script $again $jobs]]
}

# same feedback edges up to the enable
set short [dict get $results short_zero]
foreach name $short_names {
    set other [dict get $results $name]
    if {abs([dict get $other following] - [dict get $short following]) > 1e-14} {
        bench::fail "$name: feedback edge before the enable at [dict get $other following] s, not at\
            [dict get $short following] s as in short_zero, so the short runs did not start in one state"
    }
}
foreach name {short_plus short_minus} {
    if {[dict get $results $name figures correction] ne "right"} {
        bench::fail "$name: the transistor loop corrects with the wrong sign"
    }
}
dict set figures ratio [dict get $short figures ratio]
dict set figures power_mw [dict get $short figures power_mw]

# ---- Model comparison -------------------------------------------------------------------

# The model is fed by the blocks measured here at the lock band and vctrl of
# this run: pump currents and g_mB across the window, the preset, the K_v and
# K_p pairs 10 mV either side, the pump's output range, C1 and C2 by AC, and
# the detector's delay and reset pulse and the one-shot's limit. Its response
# to a step with the first difference of each signed run, less its own run
# without a step, is compared with that run less the run without a step,
# from the vctrl where its ring runs at N over the feedback period.
set step_start [bench::cpu_seconds]
set comparison [bench::figures [bench::python loop three {*}[lmap name $short_names {dict get $results $name csv}] \
    $point_params --band $band --fb-period [dict get $short fb_period] --out [file join $bench::dir model.csv]] \
    "loop.py three"]
foreach figure {model_err_pct model_err_plus_pct model_err_minus_pct} {
    if {![dict exists $comparison $figure]} { bench::fail "loop.py three printed no $figure" }
}
dict set figures model_err_pct [dict get $comparison model_err_pct]
bench::note "cpu: model comparison [format %.1f [expr {[bench::cpu_seconds] - $step_start}]] s"

bench::report $figures
set runs "settle_ns spe_ps spur_dbc from the settling run (settle.log, behavioural ring and divider);\
    ratio power_mw from the short run without a step (short_zero.log); model_err_pct from the short runs\
    with a step of each sign less that run, the worse sign"
bench::note "figures by run: $runs"
puts "figures by run: $runs"
bench::note "cpu: total [bench::cpu_seconds] s"
