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

