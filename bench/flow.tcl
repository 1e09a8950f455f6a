#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow.tcl  pll_ctrl taken to detailed route and timed
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]

# ---- Environment and log -----------------------------------------------------

# The flow times its own slow and fast corners, so only the run folder is
# taken from signoff.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build flow]
}
file mkdir $dir
set bench::name flow
set bench::dir  $dir
set bench::log  [open [file join $dir flow_bench.log] w]
bench::note "flow bench in $dir"

foreach tool {make openroad yosys python3 mktemp} {
    if {[auto_execok $tool] eq ""} { bench::fail "$tool is not on the path" }
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    bench::fail "FLOW_HOME does not name the OpenROAD flow scripts"
}
set flow_home [file normalize $env(FLOW_HOME)]
set config    [file join $root flow config.mk]
set timing    [file join $root flow timing.tcl]
set sdc       [file join $root flow constraint.sdc]
bench::need $config $timing $sdc [file join $root flow post_cts.tcl]

# ---- Run folder --------------------------------------------------------------

# abc can hang under a long TMPDIR, so the run folder and every temporary
# file of the flow go under /tmp.
set env(TMPDIR) /tmp
set work [exec mktemp -d -t pll_ctrl_flow.XXXXXX]
bench::write_text [file join $dir run_folder] $work\n
bench::note "run folder $work"

set variant base
set make [list make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=2]
set logs    [file join $work logs asap7 pll_ctrl $variant]
set results [file join $work results asap7 pll_ctrl $variant]

# ---- Flow steps --------------------------------------------------------------

foreach step {synth floorplan place cts route} {
    set start [clock milliseconds]
    set status [catch {exec {*}$make $step > [file join $dir make_$step.log] 2>@1} message]
    bench::note "$step: [expr {([clock milliseconds] - $start) / 1000}] s wall, exit $status"
    if {$status} { bench::fail "flow step $step failed, see make_$step.log ($message)" }
    bench::cpu_step $step
}

# ---- Timing, one corner a session ------------------------------------------

set settings {}
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES} output]} {
    bench::fail "the flow's settings could not be read ($output)"
}
foreach line [split $output \n] {
    if {[regexp {^(SLOW_LIB_FILES|FAST_LIB_FILES|RCX_RULES): (.+)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES} {
    if {![dict exists $settings $name]} { bench::fail "the flow gives no $name" }
}
bench::need {*}[dict get $settings SLOW_LIB_FILES] {*}[dict get $settings FAST_LIB_FILES] \
    [dict get $settings RCX_RULES] [file join $results 5_route.odb]

set env(TIMING_DATABASE)  [file join $results 5_route.odb]
set env(TIMING_SDC)       $sdc
set env(TIMING_RCX_RULES) [dict get $settings RCX_RULES]
set reports {}
foreach corner {slow fast} {
    set env(TIMING_CORNER)  $corner
    set env(TIMING_LIBERTY) [dict get $settings [string toupper $corner]_LIB_FILES]
    set env(TIMING_SPEF)    [file join $work $corner.spef]
    set report [file join $dir timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $timing > $report 2>@1} message]} {
        bench::fail "timing at $corner failed, see timing_$corner.log ($message)"
    }
    lappend reports $report
}
bench::cpu_step timing

# ---- Figures -----------------------------------------------------------------

foreach name {5_2_route.log 4_1_cts.log 5_1_grt.log} {
    file copy -force [file join $logs $name] [file join $dir $name]
}
set found [bench::figures [bench::python flowreport figures [file join $dir 5_2_route.log] {*}$reports] \
               flowreport.py]
foreach figure {setup_slack_ns hold_slack_ns violations} {
    if {![dict exists $found $figure]} { bench::fail "flowreport.py gave no $figure" }
}

set slow [bench::read_text [lindex $reports 0]]
if {![regexp -line {^cells (\d+) area (\S+)$} $slow -> cells area]} {
    bench::fail "timing_slow.log gives no cell count"
}
bench::note "routed block: $cells cells, $area um^2 of cell area"

if {[info exists env(FLOW_KEEP)] && $env(FLOW_KEEP) eq "1"} {
    bench::note "run folder kept"
} else {
    file delete -force $work
}
bench::cpu_step figures
bench::note "cpu: total [bench::cpu_seconds] s"
bench::report $found
