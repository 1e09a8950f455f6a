# ----------------------------------------------------------------------------
# jitter.tcl  random jitter estimate from ISF kicks and noise
# ----------------------------------------------------------------------------

if {[info procs ::blocks::lap] eq ""} {
    source [file join [file dirname [file normalize [info script]]] blocks.tcl]
}

namespace eval jitter {
    # ---- kicks ----
    variable kicks    24         ;# one ISF sample each
    variable spacing  1.5        ;# ring cycles from one kick to the next
    variable charge   0.1e-15    ;# C, about 4 % of q_max
    variable width    2e-12      ;# s, flat top of a kick
    variable edge     0.5e-12    ;# s, rise and fall of a kick
    variable lead     3.0        ;# ring cycles from the clamps' release to the first kick
    variable steps    200        ;# time steps a ring cycle

    # ---- noise ----
    variable samples  16         ;# bias points of the cell over one cycle
    variable low      1e4        ;# Hz
    variable high     1e8        ;# Hz
    variable decade   20         ;# noise points a decade
}

# ---- Helpers -------------------------------------------------------------------

# Rows of a CSV file with a header line, each as a dict.
proc jitter::rows {path} {
    set lines [split [string trim [bench::read_text $path]] \n]
    set names [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $names]} { bench::fail "$path: row '$line' does not match its header" }
        set row {}
        foreach name $names value $values { dict set row $name $value }
        lappend rows $row
    }
    if {[llength $rows] == 0} { bench::fail "$path: no rows" }
    return $rows
}

# Number as the decks write it.
proc jitter::number {value} {
    return [format %.6g $value]
}

# ---- Bias ------------------------------------------------------------------------

# Operating point, slopes against vctrl and noise of the bias with idle
# pumps, the operating point started from the given bias nodes. Returns the
# operating point of the bias and pump nodes, from which the transient's own
# operating point starts.
proc jitter::bias_run {vctrl bias} {
    variable low
    variable high
    variable decade

    set dir $bench::dir
    set shift 0.005
    set nodeset "* no bias given"
    if {[dict size $bias] > 0} {
        set nodeset ".nodeset"
        dict for {node value} $bias { append nodeset " v($node)=[number $value]" }
    }
    set deck [bench::fill jitter_bias [dict create \
        header     $bench::header \
        netlist    $bench::netlist \
        pumps      [bench::path spice pump_filter.sp] \
        vctrl      $vctrl \
        middle     [number [expr {($bench::vdd + $vctrl) / 2}]] \
        below      [number [expr {$vctrl - $shift}]] \
        above      [number [expr {$vctrl + $shift}]] \
        slope_step $shift \
        nodeset    $nodeset \
        slopes     [file join $dir bias_slopes.txt] \
        decade     $decade \
        low        $low \
        high       $high \
        raw_vbn    [file join $dir bias_vbn.raw] \
        raw_vbp    [file join $dir bias_vbp.raw] \
        raw_sum    [file join $dir bias_sum.raw]]]
    set output [bench::ngspice jitter_bias $deck]

    set nodes {}
    foreach {-> node value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        set node [string tolower $node]
        if {[string first # $node] >= 0 || ![string is double -strict $value]} continue
        # the stand-in cells and the sense stay out of the ring decks
        if {[regexp {^(xcell|c\d[pn]$|mid$|sum)} $node]} continue
        # print all once cut xpumps.xpump_p.tail_dn_2 to il_dn_2, so a name
        # outside every subcircuit must be one of the deck's own nets
        if {[string first . $node] < 0 && $node ni {vdd pd lo hi vctrl vbn vbp}} {
            bench::note "jitter bias: operating point of unknown net $node left out"
            continue
        }
        dict set nodes $node $value
    }
    foreach node {vbn vbp} {
        if {![dict exists $nodes $node]} { bench::fail "jitter_bias: no operating point of $node" }
        if {[dict exists $bias $node]} {
            bench::note "jitter bias: $node [number [dict get $nodes $node]] V, given [number [dict get $bias $node]] V"
        }
    }
    return $nodes
}

# ---- ISF by charge kicks ---------------------------------------------------------

# Two copies of the ring with its near loads on one bias, the second kicked at a phase
# that moves by 1/kicks of a cycle from kick to kick.
proc jitter::isf_run {band vctrl start period} {
    variable kicks
    variable spacing
    variable charge
    variable width
    variable edge
    variable lead
    variable steps

    set dir $bench::dir
    set first [expr {$blocks::release + $lead * $period}]
    set level [expr {$charge / ($width + $edge)}]
    set points "0 0"
    set table "time,charge\n"
    for {set j 0} {$j < $kicks} {incr j} {
        set centre [expr {$first + ($j * $spacing + double($j) / $kicks) * $period}]
        set begin [expr {$centre - $width / 2 - $edge}]
        append points " [number $begin] 0 [number [expr {$begin + $edge}]] [number $level]"
        append points " [number [expr {$begin + $edge + $width}]] [number $level]"
        append points " [number [expr {$begin + 2 * $edge + $width}]] 0"
        append table "[number $centre],[number $charge]\n"
    }
    bench::write_text [file join $dir kicks.csv] $table
    set stop [expr {1e-12 * ceil(($centre + $spacing * $period) / 1e-12)}]
    set step [expr {1e-15 * round($period / $steps / 1e-15)}]

    # both rings clamped in their own mode, stages a quarter period apart
    set nodes $start
    set pattern {}
    foreach copy {u k} {
        dict for {node level} [blocks::ring_pattern] {
            set name [string index $node 0]$copy[string index $node 1]
            dict set pattern $name $level
            dict set nodes $name [expr {$level eq "hi" ? $bench::vdd : $bench::vdd - 0.3}]
        }
    }
    foreach copy {u k} { set pattern [dict merge $pattern [blocks::load_pattern x$copy $band]] }

    set deck [bench::fill jitter_isf [dict create \
        header     $bench::header \
        netlist    $bench::netlist \
        ring       [bench::path spice ring.sp] \
        pumps      [bench::path spice pump_filter.sp] \
        near       [bench::path bench decks blocks_ring.sp] \
        vctrl      $vctrl \
        band0      [expr {$band & 1 ? "{vdd}" : 0}] \
        band1      [expr {$band & 2 ? "{vdd}" : 0}] \
        band2      [expr {$band & 4 ? "{vdd}" : 0}] \
        kicks      $points \
        clamp      [dict get [blocks::clamp $pattern] clamp] \
        run        [dict get [blocks::clamp $pattern] run] \
        nodeset    [blocks::nodeset $nodes] \
        step       [number $step] \
        stop       [number $stop] \
        stop_lines [bench::stop_lines] \
        wave       [file join $dir isf.txt]]]
    set output [bench::ngspice jitter_isf $deck [list [number [expr {0.8 * $step}]]]]
    blocks::check_replicas jitter_isf $output [dict create xbias.replica $vctrl]
    bench::check_stop jitter_isf $output $stop
}

# ---- Device noise --------------------------------------------------------------------

# One delay cell per bias point of the cycle, in one deck.
proc jitter::cell_run {} {
    variable low
    variable high
    variable decade

    set dir $bench::dir
    set copies ""
    set k 0
    foreach row [rows [file join $dir samples.csv]] {
        dict with row {
            append copies "Vi${k}p i${k}p 0 dc [number $inp][expr {$k == 0 ? " ac 1" : ""}]\n"
            append copies "Vi${k}n i${k}n 0 [number $inn]\n"
            append copies "Vb${k}n b${k}n 0 [number $vbn]\n"
            append copies "Vb${k}p b${k}p 0 [number $vbp]\n"
            append copies "Xs$k i${k}p i${k}n o${k}p o${k}n b${k}n b${k}p vdd 0 delay_cell\n"
            append copies "Vo${k}p o${k}p sense_p [number $outp]\n"
            append copies "Vo${k}n o${k}n sense_n [number $outn]\n\n"
        }
        incr k
    }
    set deck [bench::fill jitter_cell [dict create \
        header   $bench::header \
        netlist  $bench::netlist \
        copies   $copies \
        input    Vi0p \
        decade   $decade \
        low      $low \
        high     $high \
        raw_p    [file join $dir cell_p.raw] \
        raw_n    [file join $dir cell_n.raw] \
        raw_sum  [file join $dir cell_sum.raw]]]
    bench::ngspice jitter_cell $deck
}

# Both pumps idle and with UP and DN on, outputs at their lock-point nodes.
proc jitter::pump_run {start} {
    variable low
    variable high
    variable decade

    set dir $bench::dir
    set deck [bench::fill jitter_pump [dict create \
        header   $bench::header \
        netlist  $bench::netlist \
        vbn      [number [dict get $start vbn]] \
        vctrl    [number [dict get $start vctrl]] \
        vbp      [number [dict get $start vbp]] \
        pump_i   [bench::pump_fins pump_i] \
        pump_p   [bench::pump_fins pump_p] \
        decade   $decade \
        low      $low \
        high     $high \
        raw      [file join $dir pump.raw]]]
    bench::ngspice jitter_pump $deck
}

# ---- Entry -------------------------------------------------------------------------

# Runs every step in dir and returns the figures as a dict. bias holds the
# node voltages of the replica bias at vctrl, params the path of the loop
# parameters in the plant schema.
proc jitter::run {header netlist dir band vctrl bias params} {
    variable width
    variable edge
    variable samples

    set saved [list $bench::header $bench::netlist $bench::dir]
    set bench::header [file normalize $header]
    set bench::netlist [file normalize $netlist]
    set bench::dir [file normalize $dir]
    set dir $bench::dir
    file mkdir $dir
    bench::need $bench::header $bench::netlist $params

    set carrier [bench::figures [bench::python noise carrier $params] "noise.py carrier"]
    set period [expr {1.0 / [dict get $carrier f0_hz]}]
    set start [bias_run $vctrl $bias]
    blocks::lap jitter_bias
    pump_run $start
    blocks::lap jitter_pump
    isf_run $band $vctrl $start $period

    set figures [bench::figures [bench::python noise isf [file join $dir isf.txt] [file join $dir kicks.csv] \
        [file join $dir isf.csv] [file join $dir samples.csv] \
        --duration [number [expr {$width + 2 * $edge}]] --samples $samples] "noise.py isf"]
    blocks::lap jitter_isf
    cell_run
    blocks::lap jitter_cell

    set q_max [expr {[dict get $figures q_max_fc] * 1e-15}]
    set found [bench::python noise estimate $params --band $band --vctrl $vctrl --q-max $q_max \
        --samples [file join $dir samples.csv] \
        --cell {*}[lmap name {p n sum} { file join $dir cell_$name.raw }] \
        --bias {*}[lmap name {vbn vbp sum} { file join $dir bias_$name.raw }] \
        --slopes [file join $dir bias_slopes.txt] --pump [file join $dir pump.raw] \
        --out [file join $dir noise.csv]]
    set figures [dict merge $figures [bench::figures $found "noise.py estimate"]]
    dict for {name value} $figures { bench::note "jitter: $name = $value" }
    blocks::lap jitter_estimate

    lassign $saved bench::header bench::netlist bench::dir
    return $figures
}
