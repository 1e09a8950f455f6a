#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_bench.tcl  runs a command bench at one corner outside signoff
# ----------------------------------------------------------------------------
# usage: tclsh scripts/run_bench.tcl BENCH CORNER
# The bench sees the same variables that signoff gives a command bench, with
# the header and netlist written by scripts/netlist.tcl.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]
lassign $argv bench corner
if {$bench eq "" || $corner eq ""} {
    puts stderr "usage: tclsh scripts/run_bench.tcl BENCH CORNER"
    exit 2
}
set table [corners [file join $root signoff pll.limits.toml]]
if {![dict exists $table $corner]} {
    puts stderr "no corner $corner in signoff/pll.limits.toml"
    exit 2
}
set c [dict get $table $corner]
set script [file join $root bench $bench.tcl]
if {![file exists $script]} {
    puts stderr "no bench $script"
    exit 2
}

# ---- environment as signoff sets it ------------------------------------------

set netlist [file join $root build netlist]
set run [file join $root build run ${bench}_$corner]
file delete -force $run
file mkdir $run
array set env [list \
    SIGNOFF_HEADER     [file join $netlist header_$corner.spice] \
    SIGNOFF_NETLIST    [file join $netlist cells.spice] \
    SIGNOFF_DIR        $run \
    SIGNOFF_CORNER     $corner \
    SIGNOFF_PROCESS    [dict get $c process] \
    SIGNOFF_VDD        [dict get $c vdd] \
    SIGNOFF_TEMP       [dict get $c temp] \
    SIGNOFF_SEED       "" \
    SPICE_USERINIT_DIR $netlist]
foreach {key value} [dict get $c params] {
    set env(SIGNOFF_[string toupper $key]) $value
}

# ---- run -----------------------------------------------------------------------

cd $root
set status [catch {exec tclsh $script >@ stdout 2>@ stderr} message]
if {$status} {
    puts stderr "bench $bench at $corner failed: $message"
    exit 1
}
