#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# offcorner.tcl  one bench run at a crossing or wire-load point
# ----------------------------------------------------------------------------
# usage: tclsh scripts/offcorner.tcl SET BENCH POINT
# Runs bench/BENCH.tcl through scripts/run_bench.tcl in build/SET/BENCH_POINT
# and records the run in build/SET/BENCH_POINT.run, .out and .err. A failed
# bench is recorded too, and the script then exits 1.

set root [file normalize [file join [file dirname [info script]] ..]]

# ---- points ----------------------------------------------------------------------

# Crossings of the specification's supply, temperature and passive ranges
# that the three corners leave out. The set corners repeats the corners as
# they stand, so a wire-load table can name runs of one commit at both loads.
set points [dict create \
    crossings [dict create \
        ss_cold {ss name=ss_cold temp=-40} \
        ff_hot  {ff name=ff_hot temp=125 vdd=0.665} \
        ss_rc   {ss name=ss_rc rfac=0.8 cfac=0.8} \
        ff_rc   {ff name=ff_rc rfac=1.2 cfac=1.2}] \
    wire2 [dict create \
        tt {tt wire=2} \
        ss {ss wire=2} \
        ff {ff wire=2}] \
    corners [dict create \
        tt {tt} \
        ss {ss} \
        ff {ff}]]

lassign $argv set bench point
if {[llength $argv] != 3 || ![dict exists $points $set] || ![dict exists $points $set $point]} {
    puts stderr "usage: tclsh scripts/offcorner.tcl SET BENCH POINT"
    dict for {name table} $points { puts stderr "  $name: [dict keys $table]" }
    exit 2
}
if {![regexp {^\w+$} $bench]} {
    puts stderr "bench '$bench' is not one word"
    exit 2
}

# ---- run -------------------------------------------------------------------------

set spec [dict get $points $set $point]
set corner [lindex $spec 0]
set overrides [lrange $spec 1 end]
set folder [file join build $set]
set stem [file join $root $folder ${bench}_$point]
file mkdir [file join $root $folder]
set arguments [list scripts/run_bench.tcl $bench $corner {*}$overrides dir=$folder/${bench}_$point]

source [file join $root scripts bench.tcl]

set commit "no commit"
if {![catch {exec git -C $root rev-parse --short HEAD} hash]} {
    set commit $hash
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with local changes"
    }
}
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -timezone UTC]
set before [bench::cpu_seconds]
cd $root
set status [catch {exec tclsh {*}$arguments > $stem.out 2> $stem.err} message options]
set code 0
if {$status} {
    set code 1
    if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
}
set cpu [expr {[bench::cpu_seconds] - $before}]

# ---- record ----------------------------------------------------------------------

set f [open $stem.run w]
puts $f "set = $set"
puts $f "bench = $bench"
puts $f "point = $point"
puts $f "corner = $corner"
puts $f "overrides = [expr {[llength $overrides] ? [join $overrides] : "none"}]"
puts $f "command = tclsh [join $arguments]"
puts $f "commit = $commit"
puts $f "started = $started"
puts $f "exit = $code"
puts $f "cpu_s = [format %.1f $cpu]"
close $f
puts "$set $bench $point: exit $code, [format %.0f $cpu] CPU s, see $folder/${bench}_$point.run"
exit [expr {$code != 0}]
