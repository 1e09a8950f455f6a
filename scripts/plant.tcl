#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plant.tcl  logic plant of one corner from the present cells
# ----------------------------------------------------------------------------
# usage: tclsh scripts/plant.tcl CORNER
# Runs the model and held benches at CORNER in build/run/plant_CORNER and
# writes tests/cases/plant_cells_CORNER.json from them with model/plant_file.py.

set root [file normalize [file join [file dirname [info script]] ..]]
set corner [lindex $argv 0]
if {[llength $argv] != 1 || $corner ni {tt ss ff}} {
    puts stderr "usage: tclsh scripts/plant.tcl tt|ss|ff"
    exit 2
}
set folder build/run/plant_$corner
set dir [file join $root $folder]
file delete -force $dir
file mkdir $dir
set log [open [file join $dir plant.log] w]

proc note {text} {
    global log
    puts $text
    puts $log $text
    flush $log
}

proc fail {text} {
    note "plant: $text"
    exit 1
}

source [file join $root scripts bench.tcl]
set mark [bench::cpu_seconds]
set first $mark

# Logs the CPU seconds since the last step, the benches' included.
proc cpu_step {step} {
    global mark
    set now [bench::cpu_seconds]
    note [format "cpu: %s %.1f s" $step [expr {$now - $mark}]]
    set mark $now
}

proc digest {} {
    global root
    if {[catch {exec python3 [file join $root model plant_file.py] digest} value]} {
        fail "no digest of the cells ($value)"
    }
    return $value
}

# ---- Commit and cells ---------------------------------------------------------------

cd $root
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { fail "no commit ($commit)" }
if {![catch {exec git -C $root status --porcelain --untracked-files=no -- spice} changes] && $changes ne ""} {
    append commit " with local changes to spice"
}
set cells [digest]
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -timezone UTC]
note "plant of $corner, commit $commit, cells $cells, started $started"

# ---- Benches ----------------------------------------------------------------------------

foreach bench {model held} {
    set arguments [list scripts/run_bench.tcl $bench $corner dir=$folder/$bench]
    note "$bench: tclsh [join $arguments]"
    if {[catch {exec tclsh {*}$arguments > [file join $dir $bench.out] 2> [file join $dir $bench.err]} message]} {
        fail "$bench bench failed, see $folder/$bench.err ($message)"
    }
    cpu_step $bench
}
if {[digest] ne $cells} { fail "the cells changed while the benches ran" }

# ---- Plant file ----------------------------------------------------------------------------

set out tests/cases/plant_cells_$corner.json
set arguments [list model/plant_file.py write $corner $folder $out --commit [lindex $commit 0] \
    --cells $cells --date $started]
if {$commit ne [lindex $commit 0]} { lappend arguments --dirty }
note "plant: python3 [join $arguments]"
if {[catch {exec python3 {*}$arguments 2>@1} message]} { fail "plant_file.py failed: $message" }
note $message
cpu_step plant_file
note [format "cpu: total %.1f s" [expr {[bench::cpu_seconds] - $first}]]
close $log
