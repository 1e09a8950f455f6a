#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist.tcl  headers and cell netlists for runs outside signoff
# ----------------------------------------------------------------------------
# Writes build/netlist/cells.spice, build/netlist/header_CORNER.spice and the
# .spiceinit that loads BSIM-CMG. Under signoff the same files come from
# $SIGNOFF_NETLIST and $SIGNOFF_HEADER; this script only serves make targets.

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build netlist]
file mkdir $out
set pdk $env(PDK_ROOT)

source [file join $root scripts corners.tcl]

source [file join $root scripts kit.tcl]

# ---- write ------------------------------------------------------------------

set corner_table [corners [file join $root signoff pll.limits.toml]]

set options [spice_options [file join $root signoff pll.toml]]
foreach {name c} $corner_table {
    set f [open [file join $out header_$name.spice] w]
    puts -nonewline $f [corner_header $name $c $pdk $options]
    close $f
}

set f [open [file join $out .spiceinit] w]
puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
puts $f "osdi $pdk/asap7/models/osdi/bsimcmg.osdi"
close $f

set kit [kit_subckts $pdk/asap7/netlist/asap7sc7p5t_28_R.sp]
set cells [lsort [glob -nocomplain [file join $root spice *.sp]]]
set parents {ring divider pump_filter pll_core}
set body "* cells of simlane-clock, written by scripts/netlist.tcl\n"
set seen [dict create]
foreach path $cells {
    set cell [file rootname [file tail $path]]
    if {$cell in $parents} continue
    set text [read [set g [open $path]]][close $g]
    append body "\n$text\n"
    foreach name [regexp -all -inline {\m\w+_ASAP7_75t_R\M} $text] {
        if {![string match PM_* $name]} { set seen [kit_cell $kit $name $seen] }
    }
}
foreach {key text} $seen { if {$text ne "1"} { append body "\n$text\n" } }
set f [open [file join $out cells.spice] w]
puts -nonewline $f $body
close $f
puts "wrote $out"
