#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# kitcells.tcl  kit cells that only benches use, as one netlist
# ----------------------------------------------------------------------------
# usage: tclsh scripts/kitcells.tcl OUT CELL...
# Stand-in loads and the reference receiver are kit cells outside the IP, so
# signoff does not put them in $SIGNOFF_NETLIST; a bench writes them here.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kit.tcl]
set names [lassign $argv out]
if {$out eq "" || [llength $names] == 0} {
    puts stderr "usage: tclsh scripts/kitcells.tcl OUT CELL..."
    exit 2
}
set kit [kit_subckts $env(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp]
set seen [dict create]
foreach name $names { set seen [kit_cell $kit $name $seen] }
set f [open $out w]
puts $f "* bench-only kit cells, written by scripts/kitcells.tcl"
foreach {key text} $seen { puts $f "\n$text" }
close $f
