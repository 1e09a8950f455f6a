#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_bench.tcl  runs a command bench at one corner outside signoff
# ----------------------------------------------------------------------------
# usage: tclsh scripts/run_bench.tcl BENCH CORNER ?KEY=VALUE ...?
# The bench sees the same variables that signoff gives a command bench, with
# the header and netlist written by scripts/netlist.tcl. Each KEY=VALUE moves
# the run off the corner: process, vdd, temp, rfac, cfac and wire change the
# header, which is then written into the run folder, name renames the run
# (and the corner the bench is told), and dir gives the run folder.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]
set usage "usage: tclsh scripts/run_bench.tcl BENCH CORNER ?name=N? ?dir=D? ?process=P? ?vdd=V? ?temp=T?\
    ?rfac=R? ?cfac=C? ?wire=W?"
set overrides [lassign $argv bench corner]
if {$bench eq "" || $corner eq ""} {
    puts stderr $usage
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

# ---- overrides -----------------------------------------------------------------

set name $corner
set run  [file join $root build run ${bench}_$corner]
set moved 0
foreach pair $overrides {
    if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
        puts stderr "bad override '$pair'\n$usage"
        exit 2
    }
    switch -- $key {
        name {
            if {![regexp {^\w+$} $value]} {
                puts stderr "name=$value: a run name is one word"
                exit 2
            }
            set name $value
            set run [file join $root build run ${bench}_$value]
        }
        dir {
            set run [file normalize [file join $root $value]]
        }
        process {
            if {[string tolower $value] ni {tt ss ff}} {
                puts stderr "process=$value: the kit's model cards are tt, ss and ff"
                exit 2
            }
            dict set c process [string tolower $value]
            set moved 1
        }
        vdd - temp {
            if {![string is double -strict $value]} {
                puts stderr "$key=$value: not a number"
                exit 2
            }
            dict set c $key $value
            set moved 1
        }
        rfac - cfac - wire {
            if {![string is double -strict $value] || $value <= 0} {
                puts stderr "$key=$value: not a positive number"
                exit 2
            }
            set params [dict get $c params]
            dict set params $key $value
            dict set c params $params
            set moved 1
        }
        default {
            puts stderr "unknown override '$key'\n$usage"
            exit 2
        }
    }
}

# ---- environment as signoff sets it ------------------------------------------

set netlist [file join $root build netlist]
foreach needed [list cells.spice header_$corner.spice .spiceinit] {
    if {![file exists [file join $netlist $needed]]} {
        puts stderr "no build/netlist/$needed: run make netlist first"
        exit 2
    }
}
file delete -force $run
file mkdir $run
set header [file join $netlist header_$corner.spice]
if {$moved} {
    set header [file join $run header_$name.spice]
    set f [open $header w]
    puts -nonewline $f [corner_header $name $c $::env(PDK_ROOT) \
        [spice_options [file join $root signoff pll.toml]] scripts/run_bench.tcl]
    close $f
}
array set env [list \
    SIGNOFF_HEADER     $header \
    SIGNOFF_NETLIST    [file join $netlist cells.spice] \
    SIGNOFF_DIR        $run \
    SIGNOFF_CORNER     $name \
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
    puts stderr "bench $bench at $name failed: $message"
    exit 1
}
