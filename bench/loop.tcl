#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop.tcl  transistor loop settling from a phase step
# ----------------------------------------------------------------------------

set loop_script [file normalize [info script]]
source [file join [file dirname $loop_script] .. scripts bench.tcl]
source [bench::path scripts loopdeck.tcl]
source [bench::path scripts looprun.tcl]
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
looprun::configure vdd $vdd period $period check_first $check_first check_every $check_every \
    loop_stop $loop_stop tail $tail spur_cycles $spur_cycles ring_settled $ring_settled \
    free_extensions $free_extensions short_error $short_error loop_steps $loop_steps \
    point_stop $point_stop point_step $point_step point_retry $point_retry

# ---- Loop runs -----------------------------------------------------------------------

# Settling run on the behavioural ring and divider, and its figures.
proc settle_run {options} {
    global step_error vdd enable period tail loop_steps
    lassign [looprun::run settle "settling run" $options $step_error 0 [loopdeck::vectors p0 n0] $loop_steps] wave
    set lock_csv [file join $bench::dir lock.csv]
    set figures [bench::figures [bench::python loopfigures settling $wave $lock_csv $vdd $enable $period $tail] settling]
    return [dict create figures $figures]
}
# One short run from vstart with the given phase step (plus, minus or zero);
# returns its figures, trajectory, feedback period, first feedback edge and
# step.
proc short_run {name options vstart bias_table steps} {
    global short_error short_cycles vdd
    set enable [dict get $options enable]
    set error [dict get {short_plus 1 short_minus -1 short_zero 0} $name]
    set options [dict merge $options [list vlock $vstart ic [bench::bias_at $bias_table $vstart]]]
    lassign [looprun::run $name "short run [string range $name 6 end]" $options [expr {$error * $short_error}] \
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
        free    { set result [looprun::free_run [dict get $spec options]] }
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

# ---- Lock point ----------------------------------------------------------------------

set lock_point [looprun::lock_point]
dict with lock_point {}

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

    lassign [looprun::run loop "whole loop run" $transistor_options $step_error 0 [loopdeck::vectors] $loop_steps] \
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
