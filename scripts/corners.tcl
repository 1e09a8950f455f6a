# ----------------------------------------------------------------------------
# corners.tcl  corner table read from the locked limits
# ----------------------------------------------------------------------------

proc corners {path} {
    set text [read [set f [open $path]]][close $f]
    set result {}
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text "\x01"] "\x01"] 1 end] {
        set block [lindex [split [regsub -all {\n\[} $block "\x02\["] "\x02"] 0]
        set c [dict create]
        foreach key {name process vdd temp} {
            if {![regexp "(?n)^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                error "corner block without $key in $path"
            }
            dict set c $key $value
        }
        regexp {params\s*=\s*\{([^\}]*)\}} $block -> params
        set p {}
        foreach pair [split $params ,] {
            lassign [split $pair =] k v
            lappend p [string trim $k] [string trim $v]
        }
        dict set c params $p
        lappend result [dict get $c name] $c
    }
    return $result
}


# Spice options line of the [spice] table in signoff/pll.toml.
proc spice_options {path} {
    set text [read [set f [open $path]]][close $f]
    if {![regexp {(?n)^\[spice\]\s*\noptions\s*=\s*"([^"]*)"} $text -> options]} {
        error "$path has no \[spice\] options line"
    }
    return $options
}

# Header text of one corner dict (process, vdd, temp, params) as signoff writes it.
proc corner_header {name c pdk options {writer scripts/netlist.tcl}} {
    set text "* header for corner $name, written by $writer\n"
    append text ".include $pdk/asap7/models/ngspice/7nm_[string toupper [dict get $c process]].pm\n"
    append text ".option seed=1 $options\n"
    append text ".temp [dict get $c temp]\n"
    append text ".param vdd=[dict get $c vdd]\n"
    foreach {k v} [dict get $c params] { append text ".param $k=$v\n" }
    return $text
}
