#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ring.tcl  ring oscillator tuning bands and divider check
# ----------------------------------------------------------------------------

# ---- Environment -------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "ring bench: $name is not set"
        exit 1
    }
}
set root    [pwd]
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set dir     [file normalize $env(SIGNOFF_DIR)]
set vdd     $env(SIGNOFF_VDD)
set corner  [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
file mkdir $dir
set log [open [file join $dir ring_bench.log] w]

# Pump sizes as the loop uses them, read from the loop's own netlist. The
# window's current match is taken on the integral pump, the fastest
# condition drives both.
set core [file join $root spice pump_filter.sp]
if {![file readable $core]} {
    puts stderr "ring bench: cannot read $core"
    exit 1
}
set f [open $core]
set core_text [read $f]
close $f
foreach pump {pump_i pump_p} {
    if {![regexp -nocase "(?n)^x$pump\\s.*\\scharge_pump\\s+fins=(\\d+)\\s*$" $core_text -> fins]} {
        puts stderr "ring bench: no fins for x$pump in $core"
        exit 1
    }
    set ${pump}_fins $fins
}

# sweep settings
set dc_step     0.005
set tran_step   2p
set settle      0.4e-9
set shortest    1.4e-9
set margin      1.2
set vbp_shift   0.010
set fast_stop   12e-9

proc note {text} {
    global log
    puts $log $text
    flush $log
}

proc fail {text} {
    note "FAILED: $text"
    puts stderr "ring bench: $text"
    exit 1
}

foreach path [list $header $netlist [file join $root spice ring.sp] [file join $root spice divider.sp]] {
    if {![file readable $path]} { fail "cannot read $path" }
}
note "ring bench, corner $corner, vdd $vdd, pump_i fins $pump_i_fins, pump_p fins $pump_p_fins"
note "header  $header"
note "netlist $netlist"

# ---- Simulation ----------------------------------------------------------------

proc ngspice {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck > [file join $dir $name.log] 2>@1} message]} {
        fail "$name: ngspice stopped ($message)"
    }
    set f [open [file join $dir $name.log]]
    set output [read $f]
    close $f
    note "$name: [expr {([clock milliseconds] - $start) / 1000.0}] s"
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {measure.*failed} {no such vector}} {
        if {[regexp -nocase $pattern $output]} { fail "$name: log reports '$pattern'" }
    }
    return $output
}

# Every transient echoes its last time point; an ASAP7 run can abort with
# exit code 0, so each one is held to its stop time here.
proc check_stop {name output tags stop} {
    if {[llength $tags] == 0} { fail "$name: no runs to check" }
    foreach tag $tags {
        if {![regexp "(?n)^stop_$tag = (\\S+)" $output -> reached]} {
            fail "$name: run $tag left no stop time"
        }
        if {$reached < $stop * (1 - 1e-6)} { fail "$name: run $tag stopped at $reached s" }
    }
}

proc python {args} {
    global root env
    # one thread, as for ngspice; the BLAS pool alone costs a CPU second a call
    set env(OPENBLAS_NUM_THREADS) 1
    set env(OMP_NUM_THREADS) 1
    if {[catch {exec python3 [file join $root model tuning.py] {*}$args 2>@1} output]} {
        fail "tuning.py $args: $output"
    }
    return $output
}

# ---- Circuit -------------------------------------------------------------------

# The lane stand-in is a kit inverter that no leaf cell may pull in, so it
# is taken from the kit here the way the netlist script takes kit cells.
proc lane_cell {} {
    global netlist dir env
    set f [open $netlist]
    set text [read $f]
    close $f
    if {[regexp -nocase {\.subckt\s+INVx3_ASAP7_75t_R\s} $text]} { return "" }
    set kit [file join $env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]
    if {![file readable $kit]} { fail "cannot read $kit" }
    set f [open $kit]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text { } text
    set cells {}
    foreach part [lrange [split [regsub -all {\n\.subckt } $text "\x01"] "\x01"] 1 end] {
        set name [lindex $part 0]
        if {$name ne "INVx3_ASAP7_75t_R" && ![string match PM_INVx3_ASAP7_75t_R* $name]} continue
        set body ".subckt [string range $part 0 [expr {[string first "\n.ends" $part] - 1}]]\n.ends\n"
        set lines {}
        foreach line [split $body \n] {
            regsub -all {\s\$\S+} $line {} line
            if {[regexp -nocase {^m(\S+)\s+(.*)$} $line -> device rest]} {
                regsub -nocase {\sW=\S+} $rest {} rest
                set line "Nm$device $rest"
            }
            lappend lines $line
        }
        append cells [join $lines \n] \n
    }
    if {$cells eq ""} { fail "the kit has no INVx3_ASAP7_75t_R" }
    set path [file join $dir lane_cell.spice]
    set f [open $path w]
    puts -nonewline $f $cells
    close $f
    return ".include $path\n"
}

set lane_include [lane_cell]

# Ring with every load of each ring output pair, as one subcircuit so the
# proportional gain run can hold two copies.
proc loaded_ring {} {
    set text ".subckt ring_loaded p0 n0 p1 n1 p2 n2 p3 n3 clk fb vbn vbp band0 band1 band2 vdd vddl\n"
    append text "Xring  p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd 0 ring\n"
    for {set k 0} {$k < 4} {incr k} {
        set j [expr {$k + 4}]
        append text "Xphase$k p$k n$k ph$k vdd 0 phase_buffer\n"
        append text "Xphase$j n$k p$k ph$j vdd 0 phase_buffer\n"
    }
    for {set k 0} {$k < 8} {incr k} {
        append text "Xlane$k 0 vddl ph$k lane$k INVx3_ASAP7_75t_R\n"
        append text "Cw_ph$k ph$k 0 0.15f\nCw_lane$k lane$k 0 0.15f\n"
    }
    append text "Xconv0 p0 n0 clk vdd 0 cml_to_cmos\n"
    for {set k 1} {$k < 4} {incr k} {
        append text "Xconv$k p$k n$k dummy$k vdd 0 cml_to_cmos\nCw_dummy$k dummy$k 0 0.15f\n"
    }
    append text "Xdiv   clk fb vdd 0 divider\nCw_clk clk 0 0.15f\nCw_fb fb 0 0.15f\n"
    append text ".ends ring_loaded\n"
    return $text
}

# Deck of one band with a copy of the loaded ring for each suffix; bias
# holds the lines that drive vbn and vbp (or vbp plus the suffix).
proc circuit {band copies bias} {
    global header netlist root lane_include vdd
    set text "* ring bench circuit\n.include $header\n.include $netlist\n$lane_include"
    append text ".include [file join $root spice ring.sp]\n.include [file join $root spice divider.sp]\n"
    # Plain trap stalls on a tiny time step in some runs; a little damping
    # (xmu below 0.5) lets them through.
    append text ".option method=trap xmu=0.4\n\n"
    append text "Vdd    vdd   0 {vdd}\nVddl   vddl  0 {vdd}\nVpd    pd    0 0\n"
    foreach bit {0 1 2} {
        set level [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vband$bit band$bit 0 $level\n"
    }
    append text "\n[loaded_ring]\n$bias"

    # start in the ring's own mode, stages a quarter period apart
    set low [expr {$vdd - 0.3}]
    foreach copy $copies {
        set nodes {}
        foreach node {p0 n0 p1 n1 p2 n2 p3 n3 clk fb} { lappend nodes $node$copy }
        append text "Xload$copy [join $nodes] vbn vbp$copy band0 band1 band2 vdd vddl ring_loaded\n"
        append text "Xstart$copy vbn vbp$copy pd vdd 0 bias_startup\n"
        append text ".ic v(p0$copy)=$vdd v(n0$copy)=$low v(p1$copy)=$vdd v(n1$copy)=$low"
        append text " v(p2$copy)=$low v(n2$copy)=$vdd v(p3$copy)=$low v(n3$copy)=$vdd\n"
    }
    return $text
}

# ---- Tuning window from DC ---------------------------------------------------------

# One sweep gives the replica error and the integral pump's UP-only and
# DN-only currents, each pump output held at vctrl.
set deck "* ring bench dc window\n.include $header\n.include $netlist\n.option method=trap\n"
append deck "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVctrl vctrl 0 0.4\n"
append deck "Xbias vctrl vbn vbp pd vdd 0 replica_bias\nXstart vbn vbp pd vdd 0 bias_startup\n"
append deck "Xring p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring\n.include [file join $root spice ring.sp]\n"
append deck "Vhi hi 0 {vdd}\n"
append deck "Xup hi 0 0 hi out_up vbn vdd 0 charge_pump fins=$pump_i_fins\nVup out_up vctrl 0\n"
append deck "Xdown 0 hi hi 0 out_down vbn vdd 0 charge_pump fins=$pump_i_fins\nVdown out_down vctrl 0\n"
append deck ".control\ndc Vctrl 0.1 [expr {$vdd - 0.05}] $dc_step\n"
append deck "set wr_singlescale\nset wr_vecnames\n"
append deck "wrdata [file join $dir dc.txt] v(xbias.replica) i(vup) i(vdown) v(vbn) v(vbp)"
append deck " v(xbias.amp_d) v(xbias.amp_s) v(xbias.rep_s) v(xbias.buf_s)\n.endc\n.end\n"
ngspice dc $deck

set f [open [file join $dir dc.txt]]
set rows [split [string trim [read $f]] \n]
close $f
set csv "vctrl,replica,i_up,i_down,vbn,vbp,amp_d,amp_s,rep_s,buf_s\n"
foreach row [lrange $rows 1 end] {
    if {[llength $row] != 10} { fail "dc.txt: row '$row' does not hold 10 columns" }
    append csv [join $row ,] \n
}
set f [open [file join $dir dc.csv] w]
puts -nonewline $f $csv
close $f
set bias_table [lrange $rows 1 end]

lassign [python window [file join $dir dc.csv]] low high
note "dc window: vctrl $low to $high V"
set points [python points $low $high]
set middle [lindex $points end]
set points [lrange $points 0 end-1]
note "sweep points: $points, middle $middle"

# Bias nodes by interpolation in the sweep. The transients start from them
# with uic, because a DC operating point of the whole ring and its loads
# does not converge reliably.
set bias_nodes {xbias.replica - - vbn vbp xbias.amp_d xbias.amp_s xbias.rep_s xbias.buf_s}
proc bias_at {vctrl} {
    global bias_table bias_nodes
    set previous {}
    foreach row $bias_table {
        if {[lindex $row 0] >= $vctrl} {
            if {$previous eq ""} { set previous $row }
            set v0 [lindex $previous 0]
            set v1 [lindex $row 0]
            set share [expr {$v1 > $v0 ? ($vctrl - $v0) / ($v1 - $v0) : 0.0}]
            set result {}
            foreach node $bias_nodes a [lrange $previous 1 end] b [lrange $row 1 end] {
                if {$node ne "-"} { dict set result $node [expr {$a + $share * ($b - $a)}] }
            }
            return $result
        }
        set previous $row
    }
    fail "no bias point at vctrl $vctrl"
}
set bias_mid [bias_at $middle]
set vbn_mid [dict get $bias_mid vbn]
set vbp_mid [dict get $bias_mid vbp]
note "bias at the middle: vbn $vbn_mid V, vbp $vbp_mid V"

proc initial {nodes} {
    set text ".ic"
    dict for {node value} $nodes { append text " v($node)=[format %.5f $value]" }
    return "$text\n"
}

# records: wrdata file and its vectors, in pairs
proc transient {name deck stop records} {
    global dir tran_step
    append deck ".tran 1p [format %.4g $stop] 0 $tran_step uic\n.control\nrun\n"
    append deck "let tend = time\[length(time) - 1\]\necho \"stop_run = \$&tend\"\n"
    foreach {wave vectors} $records { append deck "wrdata [file join $dir $wave] $vectors\n" }
    append deck ".endc\n.end\n"
    set output [ngspice $name $deck]
    check_stop $name $output run $stop
    return $output
}

# ---- Bands across the window ---------------------------------------------------------

# Each run is as short as its slowest ring allows: the settling time and
# two periods, because the first rising edge after settling can come up to
# a period late. The period comes from the same point of the band before,
# with a margin for the heavier load. A run that still holds no whole cycle
# is repeated once at twice the length.
proc stop_for {key} {
    global period_of settle shortest margin
    set stop $shortest
    if {[dict exists $period_of $key]} {
        set stop [expr {max($stop, $settle + 2 * $margin * [dict get $period_of $key])}]
    }
    return [expr {1e-12 * ceil($stop / 1e-12)}]
}

proc band_runs {runs} {
    global dir settle period_of
    foreach run $runs {
        lassign $run tag key deck records
        transient $tag $deck [stop_for $key] $records
    }
    foreach attempt {first second} {
        set paths {}
        foreach run $runs {
            foreach {wave vectors} [lindex $run 3] { lappend paths [file join $dir $wave] }
        }
        set cycles {}
        foreach line [split [python cycles $settle {*}$paths] \n] {
            if {[llength $line] != 3 || ![string is integer [lindex $line 1]] || ![string is double [lindex $line 2]]} {
                fail "cycles: unread line '$line'"
            }
            dict set cycles [file tail [lindex $line 0]] [lrange $line 1 2]
        }
        set short {}
        foreach run $runs {
            lassign $run tag key deck records
            set longest 0.0
            set whole 1
            foreach {wave vectors} $records {
                if {![dict exists $cycles $wave]} { fail "cycles: no count for $wave" }
                lassign [dict get $cycles $wave] count period
                if {$count < 1} { set whole 0 }
                set longest [expr {max($longest, $period)}]
            }
            if {$whole} {
                dict set period_of $key $longest
            } elseif {$attempt eq "first"} {
                lappend short $run
            } else {
                fail "$tag: no whole ring cycle after $settle s"
            }
        }
        if {[llength $short] == 0} break
        foreach run $short {
            lassign $run tag key deck records
            set stop [expr {2 * [stop_for $key]}]
            note "$tag: no whole cycle after $settle s, repeated to $stop s"
            transient $tag $deck $stop $records
        }
    }
}

# K_p is the difference of two frequencies 20 mV apart, so both come from
# one run with two copies of the ring on one held vbn: their start and
# time steps are the same and the settling error cancels.
set period_of {}
set table "band,kind,vctrl,vbp,file\n"
for {set band 0} {$band < 8} {incr band} {
    set runs {}
    foreach vctrl $points key {low middle high} {
        set tag band${band}_[string map {. _} $vctrl]
        set bias "Vctrl  vctrl 0 $vctrl\nXbias  vctrl vbn vbp pd vdd 0 replica_bias\n"
        set deck [circuit $band {""} $bias]
        append deck [initial [bias_at $vctrl]]
        lappend runs [list $tag $key $deck [list $tag.txt "v(p0) v(n0)"]]
        append table "$band,tune,$vctrl,0,$tag.txt\n"
    }
    set bias "Vvbn   vbn   0 $vbn_mid\n"
    set records {}
    foreach sign {-1 1} name {low high} {
        set vbp [format %.5f [expr {$vbp_mid + $sign * $vbp_shift}]]
        append bias "Vvbp_$name vbp_$name 0 $vbp\n"
        lappend records band${band}_vbp_$name.txt "v(p0_$name) v(n0_$name)"
        append table "$band,vbp,$middle,$vbp,band${band}_vbp_$name.txt\n"
    }
    lappend runs [list band${band}_vbp vbp [circuit $band {_low _high} $bias] $records]
    band_runs $runs
}
set f [open [file join $dir points.csv] w]
puts -nonewline $f $table
close $f

set figures {}
foreach line [split [python summary [file join $dir points.csv] $vdd [file join $dir tuning.csv]] \n] {
    if {[string match "#*" $line]} {
        note [string range $line 2 end]
    } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        lappend figures $name $value
    } else {
        fail "summary: unread line '$line'"
    }
}

# ---- Bias output conductance at the lock point ------------------------------------------

# g_mB is the conductance the proportional pump sees on vbp, from two DC
# points with 1 uA drawn from and pushed into vbp.
if {[dict exists $figures lock_vctrl_v]} {
    set lock_vctrl [dict get $figures lock_vctrl_v]
    set deck "* ring bench vbp conductance\n.include $header\n.include $netlist\n.option method=trap\n"
    append deck "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVctrl vctrl 0 $lock_vctrl\nIprobe vbp 0 0\n"
    append deck "Xbias vctrl vbn vbp pd vdd 0 replica_bias\nXstart vbn vbp pd vdd 0 bias_startup\n"
    append deck "Xring p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring\n.include [file join $root spice ring.sp]\n"
    append deck ".control\ndc Iprobe -1u 1u 2u\nlet gmb = 2u / (v(vbp)\[0\] - v(vbp)\[1\])\n"
    append deck "echo \"gmb = \$&gmb\"\n.endc\n.end\n"
    set output [ngspice gmb $deck]
    if {![regexp {(?n)^gmb = (\S+)} $output -> gmb] || $gmb <= 0} { fail "gmb: no conductance" }
    lappend figures gmb_us [format %.4g [expr {$gmb * 1e6}]]
} else {
    note "no band reaches 4.0 GHz inside its window, g_mB not taken"
}

# ---- Fastest reachable condition ---------------------------------------------------

# Lightest band, both pumps on with UP held. A DC point of the bias and
# pumps alone gives the lowest vctrl and vbp the pumps can pull, and the
# transient starts there.
set pumps "Vup up 0 {vdd}\nVupb upb 0 0\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
append pumps "Xpump_i up upb dn dnb vctrl vbn vdd 0 charge_pump fins=$pump_i_fins\n"
append pumps "Xpump_p up upb dn dnb vbp vbn vdd 0 charge_pump fins=$pump_p_fins\n"
append pumps "Xfilter vctrl vbp 0 loop_filter\n"
set floor_nodes {vctrl vbp vbn xbias.replica xbias.amp_d xbias.amp_s xbias.rep_s xbias.buf_s}
set deck "* ring bench pump floor\n.include $header\n.include $netlist\n.option method=trap\n"
append deck "Vdd vdd 0 {vdd}\nVpd pd 0 0\n$pumps"
append deck "Xbias vctrl vbn vbp pd vdd 0 replica_bias\nXstart vbn vbp pd vdd 0 bias_startup\n"
append deck "Xring p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring\n.include [file join $root spice ring.sp]\n"
append deck ".control\nop\n"
foreach node $floor_nodes { append deck "echo \"floor $node = \$&v($node)\"\n" }
append deck ".endc\n.end\n"
set output [ngspice floor $deck]
set floor {}
foreach node $floor_nodes {
    if {![regexp "(?n)^floor [string map {. {\.}} $node] = (\\S+)" $output -> value]} {
        fail "floor: no value for $node"
    }
    dict set floor $node $value
}
set floor_vctrl [dict get $floor vctrl]
set floor_vbp [dict get $floor vbp]

set deck [circuit 0 {""} "Xbias  vctrl vbn vbp pd vdd 0 replica_bias\n$pumps"]
append deck [initial $floor]
transient fast $deck $fast_stop [list fast.txt "v(clk) v(fb) v(p0) v(n0)"]
note "fastest condition: vctrl $floor_vctrl V, vbp $floor_vbp V"

# A ring stopped by the proportional pump is a finding, not a bench
# failure: the divider ratio is then 0 and the swing and ring frequency
# show how far the ring is from running.
foreach line [split [python fast [file join $dir fast.txt] $vdd $fast_stop] \n] {
    if {[string match "#*" $line]} {
        note [string range $line 2 end]
    } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        lappend figures $name $value
    } else {
        fail "fast: unread line '$line'"
    }
}

# ---- Figures ---------------------------------------------------------------------------

# CPU time of the bench and every finished child (ngspice, python), from /proc
set f [open /proc/self/stat]
set stat [read $f]
close $f
set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
lappend figures ring_cpu_s [format %.1f [expr {$ticks / double([exec getconf CLK_TCK])}]]

foreach {name value} $figures {
    note "$name = $value"
    puts "$name = $value"
}
close $log
