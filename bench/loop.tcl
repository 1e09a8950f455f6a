#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop.tcl  transistor loop settling from a phase step
# ----------------------------------------------------------------------------

# ---- Environment -------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "loop bench: $name is not set"
        exit 1
    }
}
set root    [file normalize [file join [file dirname [info script]] ..]]
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set dir     [file normalize $env(SIGNOFF_DIR)]
set vdd     $env(SIGNOFF_VDD)
set corner  [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
file mkdir $dir
set log [open [file join $dir loop_bench.log] w]

source [file join $root scripts loopdeck.tcl]

# sweep settings
set dc_step     0.005
set sweep_stop  3n
set sweep_step  5p

# loop run settings
set period      4e-9
set enable      10e-9
set step_error  250e-12
set settle_max  400e-9
set tail        10
set check_first 100e-9
set check_every 32e-9
# The run covers the row's limit plus the tail cycles, so a loop that has
# not settled by then reads a settle time past the limit.
set loop_stop   [expr {$enable + $settle_max + ($tail + 2) * $period}]

proc note {text} {
    global log
    puts $log $text
    flush $log
}

proc fail {text} {
    note "FAILED: $text"
    puts stderr "loop bench: $text"
    exit 1
}

foreach path [list $header $netlist] {
    if {![file readable $path]} { fail "cannot read $path" }
}
foreach cell {ring divider pll_core} {
    if {![file readable [file join $root spice $cell.sp]]} { fail "cannot read spice/$cell.sp" }
}
note "loop bench, corner $corner, vdd $vdd"
note "header  $header"
note "netlist $netlist"

# pump sizes as the core places them
set f [open [file join $root spice pump_filter.sp]]
set core_text [read $f]
close $f
foreach pump {pump_i pump_p} {
    if {![regexp "(?n)^x$pump\\s.*\\sfins=(\\d+)" $core_text -> ${pump}_fins]} {
        fail "no $pump size in spice/pump_filter.sp"
    }
}

# Both pumps idle as the disabled detector leaves them (up and dn low), since
# the proportional pump's idle current moves vbp off the replica's output.
set idle_pumps "Vidle_lo idle_lo 0 0\nVidle_hi idle_hi 0 {vdd}\n"
append idle_pumps "Xpump_i idle_lo idle_hi idle_lo idle_hi vctrl vbn vdd 0 charge_pump fins=\$pump_i_fins\n"
append idle_pumps "Xpump_p idle_lo idle_hi idle_lo idle_hi vbp vbn vdd 0 charge_pump fins=\$pump_p_fins\n"

# ---- Simulation ----------------------------------------------------------------

# The BSIM-CMG runs here stop now and then with "Timestep too small" at a
# point that moves with the time grid, so a stalled transient is rerun with
# a slightly smaller maximum step, twice at most.
set retry_steps {4.8p 4.6p}

proc ngspice {name text} {
    global dir retry_steps
    set attempts [list $text]
    if {[regexp {(?n)^(\.tran \S+ \S+ \S+ )(\S+)( uic)?$} $text line head step tail]} {
        foreach smaller $retry_steps {
            lappend attempts [string map [list $line "$head$smaller$tail"] $text]
        }
    }
    set deck [file join $dir $name.sp]
    foreach attempt $attempts {
        set f [open $deck w]
        puts -nonewline $f $attempt
        close $f
        set start [clock milliseconds]
        if {[catch {exec ngspice -b $deck > [file join $dir $name.log] 2>@1} message]} {
            fail "$name: ngspice stopped ($message)"
        }
        set f [open [file join $dir $name.log]]
        set output [read $f]
        close $f
        set analysis ""
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $output -> seconds]} {
            set analysis ", $seconds s analysis"
        }
        set tran [lindex [regexp -inline {(?n)^\.tran .*$} $attempt] 0]
        note "$name: [expr {([clock milliseconds] - $start) / 1000.0}] s wall$analysis $tran"
        if {![regexp {Timestep too small} $output]} break
        note "$name: stalled ([lindex [regexp -inline {(?n)Timestep too small.*$} $output] 0])"
    }
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {measure.*failed}
                     {no such vector} {unknown subckt} {Error:}} {
        if {[regexp -nocase $pattern $output]} { fail "$name: log reports '$pattern'" }
    }
    return $output
}

# An ASAP7 transient can abort with exit code 0, so every run is held to its
# stop time.
proc check_stop {name output stop} {
    if {![regexp {(?n)^stop_time = (\S+)} $output -> reached]} {
        fail "$name: no stop time in the log"
    }
    if {$reached < $stop * (1 - 1e-6)} { fail "$name: run stopped at $reached s of $stop s" }
}

proc json_curves {curves} {
    set items {}
    foreach {band curve} $curves {
        lassign $curve points values
        lappend items "\"$band\": \[\[[join $points ,]\], \[[join $values ,]\]\]"
    }
    return "{[join $items ,]}"
}

proc python {script args} {
    global root
    if {[catch {exec python3 -c $script $root {*}$args 2>@1} output]} {
        fail "python: $output"
    }
    return $output
}

# ---- Ring sweep ----------------------------------------------------------------

# Replica bias and both pumps' DC currents over vctrl give the tuning window.
set deck "* loop bench dc window\n.include $header\n.include $netlist\n"
append deck ".include [file join $root spice ring.sp]\n.option $loopdeck::options\n"
append deck "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVctrl vctrl 0 0.4\nVhi hi 0 {vdd}\n"
append deck "Xbias vctrl vbn vbp pd vdd 0 replica_bias\nXstart vbn vbp pd vdd 0 bias_startup\n"
append deck "Xring p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp 0 0 0 vdd 0 ring\n"
append deck [subst $idle_pumps]
append deck "Xup hi 0 0 hi out_up vbn vdd 0 charge_pump fins=$pump_i_fins\nVup out_up vctrl 0\n"
append deck "Xdown 0 hi hi 0 out_down vbn vdd 0 charge_pump fins=$pump_i_fins\nVdown out_down vctrl 0\n"
append deck ".control\ndc Vctrl 0.1 [expr {$vdd - 0.05}] $dc_step\n"
append deck "set wr_singlescale\nset wr_vecnames\n"
append deck "wrdata [file join $dir dc.txt] v(xbias.replica) i(vup) i(vdown) v(vbn) v(vbp)"
append deck " v(xbias.amp_d) v(xbias.amp_s) v(xbias.rep_s) v(xbias.buf_s)\nquit\n.endc\n.end\n"
ngspice dc $deck

set f [open [file join $dir dc.txt]]
set rows [lrange [split [string trim [read $f]] \n] 1 end]
close $f
set csv "vctrl,replica,i_up,i_down,vbn,vbp,amp_d,amp_s,rep_s,buf_s\n"
foreach row $rows {
    if {[llength $row] != 10} { fail "dc.txt: row '$row' does not hold 10 columns" }
    append csv [join $row ,] \n
}
set f [open [file join $dir dc.csv] w]
puts -nonewline $f $csv
close $f

set window [python {
import sys
sys.path.insert(0, sys.argv[1])
from model.tuning import window_from_dc
low, high = window_from_dc(sys.argv[2])
print(f"{low:.4f} {high:.4f}")
} [file join $dir dc.csv]]
lassign $window low high
set middle [format %.4f [expr {0.5 * ($low + $high)}]]
note "tuning window: vctrl $low to $high V, middle $middle V"

# bias nodes at a vctrl, interpolated in the sweep
set bias_nodes {xbias.replica - - vbn vbp xbias.amp_d xbias.amp_s xbias.rep_s xbias.buf_s}
proc bias_at {vctrl} {
    global rows bias_nodes
    set previous {}
    foreach row $rows {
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

# Ring with bias, bands and every load, vctrl from a source. The transient
# starts with uic from the DC bias, the ring in its own mode.
proc ring_deck {band vctrl} {
    global header netlist root vdd sweep_stop sweep_step dir idle_pumps pump_i_fins pump_p_fins
    set text "* loop bench ring point\n.include $header\n.include $netlist\n"
    append text ".include [file join $root spice ring.sp]\n.include [file join $root spice divider.sp]\n"
    append text [loopdeck::kit_cells $loopdeck::bench_cells [loopdeck::subckts_in $netlist]]
    append text ".option $loopdeck::options\n"
    append text "Vdd vdd 0 {vdd}\nVddl vddl 0 {vdd}\nVpd pd 0 0\nVctrl vctrl 0 $vctrl\n"
    foreach bit {0 1 2} {
        append text "Vband$bit band$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }
    append text [loopdeck::oscillator {osc tran pump tran}]
    append text "xdiv clk fb vdd vss divider\nVvss vss 0 0\nCw_clk clk vss 0.15f\nCw_fb fb vss 0.15f\n"
    append text [subst $idle_pumps] "Xfilter vctrl vbp 0 loop_filter\n"
    set low [expr {$vdd - 0.3}]
    set text "$text.ic v(p0)=$vdd v(n0)=$low v(p1)=$vdd v(n1)=$low v(p2)=$low v(n2)=$vdd v(p3)=$low v(n3)=$vdd"
    dict for {node value} [bias_at $vctrl] { append text " v($node)=[format %.5f $value]" }
    append text "\n.tran 1p $sweep_stop 0 $sweep_step uic\n.control\nrun\n"
    append text "let tend = time\[length(time) - 1\]\necho \"stop_time = \$&tend\"\nrusage time\n"
    append text "wrdata [file join $dir ring_${band}_$vctrl.txt] v(p0) v(n0)\nquit\n.endc\n.end\n"
    return $text
}

proc ring_frequency {band vctrl} {
    global dir sweep_stop
    set name ring_${band}_$vctrl
    set output [ngspice $name [ring_deck $band $vctrl]]
    check_stop $name $output [loopdeck::spice_value $sweep_stop]
    set frequency [python {
import sys
sys.path.insert(0, sys.argv[1])
from model.measure import read_wrdata
from model.tuning import ring_frequency
wave = read_wrdata(sys.argv[2], ["p0", "n0"])
print(ring_frequency(wave["p0"][0], wave["p0"][1], wave["n0"][1])[0])
} [file join $dir $name.txt]]
    note "band $band vctrl $vctrl: [format %.4f [expr {$frequency / 1e9}]] GHz"
    return $frequency
}

# Bands at the middle of the window, by bisection on the code (the ring
# slows as the code rises), give the two bands that bracket 4.0 GHz there.
# Both ends of each are then run, and the lock point is the band whose
# 4.0 GHz vctrl lies nearest the middle of the window.
set target 4.0e9
set middle_f [dict create]
proc middle_frequency {band} {
    global middle_f middle
    if {![dict exists $middle_f $band]} { dict set middle_f $band [ring_frequency $band $middle] }
    return [dict get $middle_f $band]
}
if {[middle_frequency 0] < $target} {
    set candidates 0
} elseif {[middle_frequency 7] >= $target} {
    set candidates 7
} else {
    set fast 0
    set slow 7
    while {$slow - $fast > 1} {
        set code [expr {($fast + $slow) / 2}]
        if {[middle_frequency $code] >= $target} { set fast $code } else { set slow $code }
    }
    set candidates [list $fast $slow]
}
# The ring tunes steeply, so its window ends can be too slow to count; the
# curve is taken a fifth of the window either side of the middle.
set offset [expr {0.2 * ($high - $low)}]
set below [format %.4f [expr {$middle - $offset}]]
set above [format %.4f [expr {$middle + $offset}]]
set curves {}
foreach band $candidates {
    set points [list $below $middle $above]
    set values [list [ring_frequency $band $below] [middle_frequency $band] [ring_frequency $band $above]]
    lappend curves $band [list $points $values]
}
set choice [python {
import sys, json
sys.path.insert(0, sys.argv[1])
from model.tuning import crossing_vctrl
low, high = float(sys.argv[2]), float(sys.argv[3])
best = None
for band, (points, values) in json.loads(sys.argv[4]).items():
    lock = crossing_vctrl(points, values, 4.0e9)
    if lock is None:
        continue
    offset = abs(lock - 0.5 * (low + high)) / (high - low)
    if best is None or offset < best[0]:
        best = (offset, int(band), lock)
if best is None:
    raise SystemExit("no band reaches 4.0 GHz inside the tuning window")
print(best[1], f"{best[2]:.4f}")
} $low $high [json_curves $curves]]
lassign $choice band vlock
note "lock point: band $band, vctrl $vlock V"

# ---- Loop run ------------------------------------------------------------------

# bias nodes start at their DC values, vbp on the replica's output
set start_nodes [bias_at $vlock]
set deck_options [list header $header netlist $netlist osc tran div tran pump tran \
    vdd $vdd vlock $vlock band $band enable $enable ic $start_nodes \
    refdelay 1 stop $loop_stop control 0]

# One ngspice session in pipe mode runs the loop in stages. It stops just
# before the enable, where the feedback edges so far give the next one and
# the reference source is moved (alter) so that its first edge leads that
# feedback edge by the step. Once the detector runs, it stops every eight
# reference cycles until the loop has settled with the tail after it and the
# mean of the last tail cycles has moved by at most 1 ps against the tail
# before, or the run reaches the limit. The settle time is taken against
# that mean, so a run stopped while the error still creeps would read early.
proc session_send {chan command} {
    global session_log session_mark
    incr session_mark
    puts $chan $command
    puts $chan "echo mark_$session_mark"
    flush $chan
    set output ""
    while {1} {
        if {[gets $chan line] < 0} { fail "loop: ngspice ended during '$command'" }
        if {$line eq "mark_$session_mark"} break
        append output $line\n
    }
    puts -nonewline $session_log $output
    flush $session_log
    if {[session_stalled $output]} { return $output }
    foreach pattern {{unknown subckt} {no such vector} {Error:} {measure.*failed}} {
        if {[regexp -nocase $pattern $output]} { fail "loop: log reports '$pattern' after '$command'" }
    }
    return $output
}

proc session_stalled {output} {
    return [regexp {Timestep too small|simulation\(s\) aborted} $output]
}

proc session_close {chan} {
    global session_log
    puts $chan quit
    flush $chan
    catch {close $chan}
    close $session_log
}

proc loop_session {step} {
    global dir deck_options session_log session_mark enable vdd period step_error
    global check_first check_every loop_stop tail
    set deck [file join $dir loop.sp]
    set wave [file join $dir loop.txt]
    set f [open $deck w]
    puts -nonewline $f [loopdeck::deck {*}[dict merge $deck_options [list step $step]]]
    close $f
    set session_log [open [file join $dir loop.log] w]
    set session_mark 0
    set start [clock milliseconds]
    set chan [open "|ngspice -p $deck 2>@1" r+]
    fconfigure $chan -buffering line

    # free-running ring up to the enable
    session_send $chan "stop when time > [expr {$enable - 0.2e-9}]"
    if {[session_stalled [session_send $chan run]]} {
        session_close $chan
        return stall
    }
    session_send $chan "wrdata $wave [loopdeck::vectors]"
    set refdelay [python {
import sys
sys.path.insert(0, sys.argv[1])
from model.measure import read_wrdata, crossings
wave = read_wrdata(sys.argv[2], ["ref", "fb", "vctrl", "vbp", "ring", "supply"])
vdd, enable, step = (float(value) for value in sys.argv[3:6])
# the divider settles from zero in the first cycles, so its first edges are skipped
fb = crossings(*wave["fb"], vdd / 2)
fb = fb[fb > 1e-9]
if fb.size < 2:
    raise SystemExit("loop: fewer than two feedback edges before the enable")
period = fb[-1] - fb[-2]
following = fb[-1] + period
while following < enable + 0.5e-9:
    following += period
# 10 ps is the midpoint of the 20 ps source edge; the buffer delay adds to the step
print(f"{following - step - 10e-12:.6e} {following:.6e} {period:.6e}")
} $wave $vdd $enable $step_error]
    lassign $refdelay refdelay following fb_period
    note "feedback period before the enable [format %.2f [expr {$fb_period * 1e12}]] ps, next feedback edge $following s, reference delay $refdelay s"
    session_send $chan "alter @vref\[pulse\] = \[ 0 $vdd $refdelay 20p 20p [expr {$period / 2 - 20e-12}] $period \]"

    # loop closed, checked in stages
    set check [expr {$enable + $check_first}]
    set reached 0
    while {1} {
        session_send $chan "delete all"
        if {$check < $loop_stop} {
            session_send $chan "stop when time > $check"
        }
        if {[session_stalled [session_send $chan resume]]} {
            session_close $chan
            return stall
        }
        session_send $chan "wrdata $wave [loopdeck::vectors]"
        set output [session_send $chan "print time\[length(time) - 1\]"]
        if {![regexp {= (\S+)} $output -> reached]} { fail "loop: no last time point" }
        set state [python {
import sys
sys.path.insert(0, sys.argv[1])
from model import measure
wave = measure.read_wrdata(sys.argv[2], ["ref", "fb", "vctrl", "vbp", "ring", "supply"])
vdd, enable, tail = float(sys.argv[3]), float(sys.argv[4]), int(sys.argv[5])
drift_max = 1e-12
ref = measure.crossings(*wave["ref"], vdd / 2)
fb = measure.crossings(*wave["fb"], vdd / 2)
times, errors = measure.phase_errors(ref[ref > enable], fb)
try:
    if errors.size < 2 * tail:
        raise ValueError("too few cycles")
    settled = measure.settle_time(times, errors, band=5e-12, tail=tail)
except ValueError:
    print("open")
    raise SystemExit
drift = measure.static_phase_error(errors, tail) - measure.static_phase_error(errors[:-tail], tail)
state = "settled" if abs(drift) <= drift_max else "drifting"
print(f"{state} {settled:.6e} {drift * 1e12:.2f}")
} $wave $vdd $enable $tail]
        note "loop at [format %.1f [expr {$reached * 1e9}]] ns: $state"
        if {[lindex $state 0] eq "settled" || $check >= $loop_stop} break
        set check [expr {$check + $check_every}]
    }
    set output [session_send $chan "rusage time traniter tranpoints"]
    regexp {Total analysis time \(seconds\) = (\S+)} $output -> seconds
    note "loop: [expr {([clock milliseconds] - $start) / 1000.0}] s wall, $seconds s analysis, stopped at $reached s"
    session_close $chan
    return [list $wave $reached [expr {min($check, $loop_stop)}]]
}

set result stall
foreach step [list 5p {*}$retry_steps] {
    set result [loop_session $step]
    if {$result ne "stall"} break
    note "loop: stalled at max step $step ([lindex [regexp -inline {(?n)Timestep too small.*$} \
        [read [set f [open [file join $dir loop.log]]]][close $f]] 0])"
}
if {$result eq "stall"} { fail "loop: every attempt stalled" }
lassign $result wave reached target
if {$reached < $target * (1 - 1e-6)} { fail "loop: run stopped at $reached s of $target s" }

# ---- Figures ---------------------------------------------------------------------

set figures [python {
import sys
import numpy as np
sys.path.insert(0, sys.argv[1])
from model import measure
path, csv_path = sys.argv[2], sys.argv[3]
vdd, enable, period, tail = float(sys.argv[4]), float(sys.argv[5]), float(sys.argv[6]), int(sys.argv[7])

wave = measure.read_wrdata(path, ["ref", "fb", "vctrl", "vbp", "ring", "supply"])
ref = measure.crossings(*wave["ref"], vdd / 2)
fb = measure.crossings(*wave["fb"], vdd / 2)
ring = measure.crossings(*wave["ring"], 0.0)
times, errors = measure.phase_errors(ref[ref > enable], fb)

t, vctrl = wave["vctrl"]
with open(csv_path, "w") as handle:
    handle.write("time_ns,phase_error_ps,vctrl_v\n")
    for when, error in zip(times, errors):
        handle.write(f"{when * 1e9:.4f},{error * 1e12:.3f},{np.interp(when, t, vctrl):.5f}\n")
print(f"# initial phase error {errors[0] * 1e12:.1f} ps at {times[0] * 1e9:.2f} ns")

try:
    settled = measure.settle_time(times, errors, band=5e-12, tail=tail)
    print(f"settle_ns = {(settled - enable) * 1e9:.4g}")
except ValueError as problem:
    # the last cycle still outside the band, so the row fails on its number
    final = measure.static_phase_error(errors, tail)
    outside = times[np.abs(errors - final) > 5e-12]
    print(f"# not settled: {problem}")
    print(f"settle_ns = {(outside[-1] - enable) * 1e9:.4g}")
    settled = times[-tail - 1]

print(f"ratio = {measure.cycle_ratio(ring, ref, tail):.6g}")
print(f"spe_ps = {measure.static_phase_error(errors, tail) * 1e12:.4g}")
locked = ring[ring >= settled]
print(f"spur_dbc = {measure.spur_dbc(locked, 1 / period):.4g}")
t_supply, current = wave["supply"]
power = measure.supply_power(t_supply, -current, vdd, ref[-1 - tail], ref[-1])
print(f"power_mw = {power * 1e3:.4g}")
} $wave [file join $dir lock.csv] $vdd $enable $period $tail]

foreach line [split $figures \n] {
    if {[string match "#*" $line]} {
        note [string range $line 2 end]
    } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        note "$name = $value"
        puts "$name = $value"
    } else {
        fail "figures: unread line '$line'"
    }
}
close $log
