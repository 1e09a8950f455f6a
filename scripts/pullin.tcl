#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pullin.tcl  transistor loop pull-in from a slow and a fast ring
# ----------------------------------------------------------------------------
# usage: tclsh scripts/pullin.tcl ?RUN ...?   (default: every run below)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]

# ---- Runs ------------------------------------------------------------------------

# Lock band and vctrl of 4.0 GHz from the ring bench of commit 6c21d70. An
# offset of 16 mV at tt and 18 mV at ss moves the ring by 11 to 15 % at the
# measured K_v; each run measures its own start and says if it is under 10 %.
set runs {
    tt_slow  {corner tt  band 3  vlock 0.406  offset  0.016}
    tt_fast  {corner tt  band 3  vlock 0.406  offset -0.016}
    ss_slow  {corner ss  band 0  vlock 0.409  offset  0.018}
    ss_fast  {corner ss  band 0  vlock 0.409  offset -0.018}
}

# The detector stays off for the first 10 ns while the bias starts up, and
# the second half of that time gives the ring's start frequency.
set enable      10e-9
# Pull-in at ss takes about 18 mV times C1 over half of pump_i's current,
# near 400 ns, before the phase settles.
set stop        800e-9
set check_first 40e-9
set check_every 32e-9
set steps       {4.8p 4.6p 4p}
set tail        10

set out [file join $root build pullin]
set chosen [expr {[llength $argv] ? $argv : [dict keys $runs]}]
foreach name $chosen {
    if {![dict exists $runs $name]} {
        puts stderr "pullin: no run $name (runs: [dict keys $runs])"
        exit 2
    }
}

# ---- Side by side ----------------------------------------------------------------

proc collect {name channel} {
    global running
    puts -nonewline [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} { puts "$name: failed" }
        dict unset running $name
    }
}

# Several runs go to one child process each; the summary is theirs joined.
if {[llength $chosen] > 1} {
    set running {}
    foreach name $chosen {
        set channel [open "|[list [info nameofexecutable] [info script] $name] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $name $channel]
        dict set running $name $channel
    }
    while {[dict size $running]} { vwait running }
    set status 0
    set summary ""
    foreach name $chosen {
        set path [file join $out $name summary.txt]
        if {![file readable $path]} {
            append summary "$name: no summary\n"
            set status 1
            continue
        }
        set f [open $path]
        append summary [read $f]
        close $f
    }
    puts -nonewline "\n$summary"
    set f [open [file join $out summary.txt] w]
    puts -nonewline $f $summary
    close $f
    exit $status
}

# ---- One run ---------------------------------------------------------------------

set name [lindex $chosen 0]
set run [dict get $runs $name]
set corner [dict get $run corner]
set table [corners [file join $root signoff pll.limits.toml]]
set c [dict get $table $corner]
set vdd [dict get $c vdd]
set netlist [file join $root build netlist]
set dir [file join $out $name]
file delete -force $dir
array set env [list \
    SIGNOFF_HEADER     [file join $netlist header_$corner.spice] \
    SIGNOFF_NETLIST    [file join $netlist cells.spice] \
    SIGNOFF_DIR        $dir \
    SIGNOFF_CORNER     $corner \
    SIGNOFF_VDD        $vdd \
    SPICE_USERINIT_DIR $netlist]
foreach {key value} [dict get $c params] { set env(SIGNOFF_[string toupper $key]) $value }
source [file join $root scripts loopdeck.tcl]
bench::init pullin
bench::need [file join $netlist .spiceinit]

set start_vctrl [format %.4f [expr {[dict get $run vlock] + [dict get $run offset]}]]
bench::note "$name: band [dict get $run band], vctrl $start_vctrl V"

# The bias starts from its DC point at the start vctrl, which must lie in
# the tuning window.
lassign [bench::window] low high bias_table
if {$start_vctrl < $low || $start_vctrl > $high} {
    bench::fail "$name: start vctrl $start_vctrl V lies outside the window $low to $high V"
}
set bias {}
dict for {node level} [bench::bias_at $bias_table $start_vctrl] {
    dict set bias $node [format %.5f $level]
}

proc deck_for {step} {
    global run vdd start_vctrl enable stop bias
    return [loopdeck::deck \
        header  $bench::header \
        netlist $bench::netlist \
        osc tran div tran pump tran \
        vdd $vdd band [dict get $run band] vlock $start_vctrl ic $bias \
        enable $enable stop $stop step $step control 0]
}

# One session runs up to the enable and then stops every eight reference
# cycles until the phase error has settled or the run reaches its stop.
proc session {step} {
    global enable stop check_first check_every vdd tail
    set wave [file join $bench::dir loop.txt]
    set chan [bench::session_open loop_[string map {. _} $step] [deck_for $step]]
    set check [expr {$enable + $check_first}]
    bench::session_send $chan "stop when time > $check"
    set command run
    while {1} {
        if {[bench::stalled [bench::session_send $chan $command]]} {
            bench::session_close $chan
            return stall
        }
        set command resume
        bench::session_send $chan "wrdata $wave [loopdeck::vectors]"
        set reached [bench::session_time $chan]
        set state [bench::figures [bench::python loopfigures state $wave $vdd $enable $tail] state]
        bench::note "[format %.1f [expr {$reached * 1e9}]] ns: [dict get $state state]"
        if {[dict get $state state] eq "settled" || $check >= $stop} break
        set check [expr {min($check + $check_every, $stop)}]
        bench::session_send $chan "delete all"
        bench::session_send $chan "stop when time > $check"
    }
    bench::session_close $chan
    return [list $wave $reached]
}

set started [clock seconds]
set commit [exec git -C $root rev-parse --short HEAD]
set dirty [expr {[exec git -C $root status --porcelain -- spice] eq "" ? "" : ", spice with local changes"}]
set result stall
foreach step $steps {
    set result [session $step]
    if {$result ne "stall"} break
    bench::note "stalled at a $step maximum step"
}
if {$result eq "stall"} { bench::fail "$name: every attempt stalled" }
lassign $result wave reached

# ---- Figures ---------------------------------------------------------------------

set figures [bench::python pullin $wave $vdd $enable]
bench::figures $figures pullin.py
set summary "$name: commit $commit$dirty, [clock format $started -gmt 1 -format {%Y-%m-%d %H:%M}] UTC,"
append summary " corner $corner, band [dict get $run band], vctrl $start_vctrl V,"
append summary " [expr {[clock seconds] - $started}] s wall\n"
foreach line [split $figures \n] {
    bench::note $line
    append summary "    $line\n"
}
set f [open [file join $dir summary.txt] w]
puts -nonewline $f $summary
close $f
puts -nonewline $summary
