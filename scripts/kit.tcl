# ----------------------------------------------------------------------------
# kit.tcl  kit cells from the ASAP7 .sp, renamed for OSDI
# ----------------------------------------------------------------------------

# The kit's .sp uses M devices and W; the OSDI model needs N devices and only
# nfin, so each device line is renamed and its W and layout tags dropped.
proc kit_subckts {path} {
    set text [read [set f [open $path]]][close $f]
    regsub -all {\n\+} $text { } text
    set table [dict create]
    foreach part [lrange [split [regsub -all {\n\.subckt } $text "\x01"] "\x01"] 1 end] {
        set name [string tolower [lindex $part 0]]
        set end [string first "\n.ends" $part]
        dict set table $name ".subckt [string range $part 0 [expr {$end - 1}]]\n.ends\n"
    }
    return $table
}

proc kit_cell {table name {seen {}}} {
    set key [string tolower $name]
    if {[dict exists $seen $key]} { return $seen }
    if {![dict exists $table $key]} { error "the kit has no cell $name" }
    set lines {}
    foreach line [split [dict get $table $key] \n] {
        regsub -all {\s\$\S+} $line {} line
        if {[regexp -nocase {^m(\S+)\s+(.*)$} $line -> device rest]} {
            regsub -nocase {\sW=\S+} $rest {} rest
            set line "Nm$device $rest"
        } elseif {[regexp -nocase {^x\S+\s} $line]} {
            set sub [lindex [regsub {\s\S+=\S+.*$} $line {}] end]
            dict set seen $key 1
            set seen [kit_cell $table $sub $seen]
        }
        lappend lines $line
    }
    dict set seen $key [join $lines \n]
    return $seen
}

