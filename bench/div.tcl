#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# div.tcl  detector, divider and phase buffer bench at one corner
# ----------------------------------------------------------------------------
# Usage: tclsh bench/div.tcl ?RUN_DIR?   (RUN_DIR defaults to $SIGNOFF_DIR)

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        puts stderr "div: $name is unset or unreadable"
        exit 2
    }
}
if {$argc > 0} {
    set run [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set run $env(SIGNOFF_DIR)
} else {
    puts stderr "div: give a run folder or set SIGNOFF_DIR"
    exit 2
}
set run [file normalize $run]
file mkdir $run

# ---- settings ---------------------------------------------------------------

set ref_period   4e-9
set lead         50e-12
set swing        0.3
set edge         20e-12
set source_ohms  200
set div_freqs    {3 4 5 6 7 8 9 10 12 14 16 18 20}
set div_needed   {3 4 5 6 7}
set div_periods  3
set buffer_freq  4

set failures {}
proc fail {text} {
    global failures
    lappend failures $text
    puts "FAIL: $text"
}

# ---- shared deck text -------------------------------------------------------

if {[catch {exec tclsh [file join $root scripts kitcells.tcl] [file join $run kit.spice] \
        INVx3_ASAP7_75t_R} message]} {
    puts stderr "div: kit cells: $message"
    exit 2
}

# With the default abstol the operating point of the kit flip-flop fails. The
# TSPC state node has no DC path while the clock is low, so divider decks add a
# 1 GOhm shunt (under 1 nA); that shunt in turn breaks the detector deck's
# operating point, so only the decks that need it carry it.
proc head {title {options ""}} {
    global env run
    set header  [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    return "* $title\n.include $header\n.include $netlist\n.include [file join $run kit.spice]\n.option method=trap abstol=1e-10 $options\nVdd vdd 0 {vdd}\nVss vss 0 0\n"
}

# Clock into a block through the source impedance, with real edges.
proc drive_clock {name node low delay period {inverted 0}} {
    global edge source_ohms
    set high [expr {$period / 2 - $edge}]
    set levels [expr {$inverted ? "{vdd} $low" : "$low {vdd}"}]
    return "V$name ${node}_s 0 PULSE($levels $delay $edge $edge $high $period)\nR$name ${node}_s $node $source_ohms\n"
}

# Run a deck, then check it reached its stop time.
proc simulate {name deck tstop commands} {
    global run env
    set path [file join $run $name.sp]
    set f [open $path w]
    puts $f $deck
    puts $f ".control\nrun\n$commands\nlet tend = time\[length(time)-1\]\necho tend = \$&tend\n.endc\n.end"
    close $f
    set env(SPICE_USERINIT_DIR) [expr {[info exists env(SPICE_USERINIT_DIR)] ? $env(SPICE_USERINIT_DIR) : [file join $::root build netlist]}]
    catch {exec ngspice -b $path > [file join $run $name.log] 2>@1}
    set log [read [set f [open [file join $run $name.log]]]][close $f]
    if {![regexp {tend = ([-+0-9.eE]+)} $log -> tend] || $tend < 0.999 * $tstop} {
        fail "$name stopped before [format %g $tstop] s"
        return 0
    }
    return 1
}

# Python on the wrdata file through model/measure.py.
proc analyse {script args} {
    global root
    set prelude "import sys; sys.path.insert(0, '$root')\nfrom model.measure import read_wrdata, crossings, last_pulse, divide_counts, edge_delay, duty_cycle, supply_power\n"
    if {[catch {exec python3 -c "$prelude$script" {*}$args} out]} {
        fail "analysis: $out"
        return {}
    }
    return $out
}

# ---- detector ---------------------------------------------------------------

# Every output drives one switch gate of pump_i (1 fin) and one of pump_p
# (16 fins), so the real pumps are the load, held at a mid-range vctrl.
proc pfd_deck {title ref_delay fb_delay} {
    global ref_period
    set deck [head $title]
    append deck [drive_clock ref ref 0 $ref_delay $ref_period]
    append deck [drive_clock fb fb 0 $fb_delay $ref_period]
    append deck "Ven en 0 {vdd}\n"
    append deck "xpfd ref fb en up upb dn dnb vdd vss pfd\n"
    append deck "Vbn vbn 0 0.4\nVout out 0 0.4\n"
    append deck "xpump_i up upb dn dnb out vbn vdd vss charge_pump fins=1\n"
    append deck "xpump_p up upb dn dnb out vbn vdd vss charge_pump fins=16\n"
    return $deck
}

set pfd_script {
w = read_wrdata(sys.argv[1], ['ref', 'fb', 'up', 'upb', 'dn', 'dnb'])
half = float(sys.argv[2]) / 2
(up_at, up_width), (dn_at, dn_width) = last_pulse(*w['up'], half), last_pulse(*w['dn'], half)
upb_at, dnb_at = last_pulse(*w['upb'], half, 'low')[0], last_pulse(*w['dnb'], half, 'low')[0]
delay = edge_delay(crossings(*w['ref'], half, 'rise'), [up_at])
print(up_width * 1e12, dn_width * 1e12, delay * 1e12,
      abs(up_at - upb_at) * 1e12, abs(dn_at - dnb_at) * 1e12, abs(up_at - dn_at) * 1e12)
}

set start 1e-9
set tstop [expr {$start + 2 * $ref_period}]
set pfd {}
foreach {case ref_delay fb_delay} [list zero $start $start ref_leads $start [expr {$start + $lead}] \
        fb_leads [expr {$start + $lead}] $start] {
    set deck [pfd_deck "detector, $case" $ref_delay $fb_delay]
    # At ff a 5 ps limit stalls at the first clock edge inside the flip-flop.
    append deck ".tran 1p $tstop 0 1p uic\n"
    set begin [clock milliseconds]
    if {![simulate pfd_$case $deck $tstop "wrdata [file join $run pfd_$case.txt] v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)"]} continue
    set cpu_per_ns [expr {([clock milliseconds] - $begin) / 1e3 / ($tstop * 1e9)}]
    set result [analyse $pfd_script [file join $run pfd_$case.txt] [exec sh -c "grep -m1 '^.param vdd' $env(SIGNOFF_HEADER) | cut -d= -f2"]]
    if {[llength $result] != 6} continue
    lassign $result up dn delay skew_up skew_dn skew_ud
    dict set pfd $case [list $up $dn]
    puts [format "pfd_%-10s up_ps = %6.1f  dn_ps = %6.1f  clk_to_up_ps = %5.1f  up_upb_ps = %4.1f  dn_dnb_ps = %4.1f  up_dn_ps = %4.1f" \
        $case $up $dn $delay $skew_up $skew_dn $skew_ud]
}
if {[dict size $pfd] == 3} {
    puts [format "pfd_cpu_s_per_ns = %.2f" $cpu_per_ns]
    lassign [dict get $pfd zero] up dn
    if {$up < 30 || $dn < 30} { fail "detector pulses under 30 ps at zero phase error" }
    lassign [dict get $pfd ref_leads] up_lead dn_lead
    lassign [dict get $pfd fb_leads] up_lag dn_lag
    set sign wrong
    if {$up_lead - $dn_lead > 0.6 * $lead * 1e12 && $dn_lag - $up_lag > 0.6 * $lead * 1e12} { set sign +1 }
    puts "pfd_gain_sign = $sign"
    if {$sign ne "+1"} { fail "detector gain sign" }
} else {
    fail "detector cases incomplete"
}

# ---- converter and divider --------------------------------------------------

# The first divider period is not counted, because the stages leave the
# operating point in an arbitrary state and the first output edge can come
# after a partial count.
set divider_script {
w = read_wrdata(sys.argv[1], ['diff', 'clk', 'fb'])
half = float(sys.argv[2]) / 2
counts = divide_counts(crossings(*w['diff'], 0.0, 'rise'), crossings(*w['fb'], half, 'rise'))
print(' '.join(str(c) for c in counts))
}

set vdd_value [exec sh -c "grep -m1 '^.param vdd' $env(SIGNOFF_HEADER) | cut -d= -f2"]
set fmax 0
set still_exact 1
foreach f $div_freqs {
    set period [expr {1e-9 / $f}]
    set tstop  [expr {(16 * ($div_periods + 2) + 2) * $period}]
    # At ff a 5 ps limit stalls on the first input edge below 7 GHz.
    set step   [expr {min(2.5e-12, $period / 40)}]
    set deck [head "converter and divider at $f GHz" rshunt=1e9]
    append deck [drive_clock p inp "{vdd-$swing}" 0 $period]
    append deck [drive_clock n inn "{vdd-$swing}" 0 $period 1]
    append deck "xconv inp inn clk vdd vss cml_to_cmos\n.include [file join $root spice divider.sp]\nxdiv clk fb vdd vss divider\n"
    append deck ".tran 1p $tstop 0 $step\n"
    if {![simulate div_$f $deck $tstop "let diff = v(inp) - v(inn)\nwrdata [file join $run div_$f.txt] diff v(clk) v(fb)"]} {
        set still_exact 0
        continue
    }
    set counts [analyse $divider_script [file join $run div_$f.txt] $vdd_value]
    set exact [expr {[llength $counts] > 0 && [lsort -unique $counts] eq "16"}]
    puts [format "div_ratio_%-4s = %s%s" ${f}GHz [expr {$counts eq "" ? "none" : [join $counts ,]}] [expr {$exact ? "" : "  (not 16)"}]]
    if {$exact && $still_exact} { set fmax $f } else { set still_exact 0 }
    if {!$exact && $f in $div_needed} { fail "divider does not divide by 16 at $f GHz" }
}
puts "div_fmax_ghz = $fmax[expr {$fmax == [lindex $div_freqs end] ? "  (top of the sweep)" : ""}]"

# ---- phase buffers ----------------------------------------------------------

# One ring pair feeds the buffers of both polarities, as in the ring, each into
# its lane stand-in on vddl. The buffers run from their own supply vddb.
set period [expr {1e-9 / $buffer_freq}]
set tstop  [expr {12 * $period}]
set deck [head "phase buffers at $buffer_freq GHz" rshunt=1e9]
append deck [drive_clock p inp "{vdd-$swing}" 0 $period]
append deck [drive_clock n inn "{vdd-$swing}" 0 $period 1]
append deck "Vddb vddb 0 {vdd}\nVddl vddl 0 {vdd}\n"
append deck "xbuf_p inp inn ph_p vddb vss phase_buffer\nxbuf_n inn inp ph_n vddb vss phase_buffer\n"
append deck "xlane_p vss vddl ph_p lane_p INVx3_ASAP7_75t_R\nxlane_n vss vddl ph_n lane_n INVx3_ASAP7_75t_R\n"
append deck "Cw_lane_p lane_p vss 0.15f\nCw_lane_n lane_n vss 0.15f\n"
append deck ".tran 1p $tstop 0 2.5p\n"

set buffer_script {
w = read_wrdata(sys.argv[1], ['diff', 'p', 'n', 'ib'])
volts, period = float(sys.argv[2]), float(sys.argv[3])
t = w['diff'][0]
start = t[-1] - 8 * period
def late(name, edge):
    found = crossings(*w[name], volts / 2, edge)
    return found[found > start]
delay_p = edge_delay(crossings(*w['diff'], 0.0, 'rise'), late('p', 'rise'))
delay_n = edge_delay(crossings(*w['diff'], 0.0, 'fall'), late('n', 'rise'))
duty_p = duty_cycle(late('p', 'rise'), late('p', 'fall'), period)
duty_n = duty_cycle(late('n', 'rise'), late('n', 'fall'), period)
power = supply_power(t, w['ib'][1], volts, start, t[-1])
print(delay_p * 1e12, delay_n * 1e12, duty_p * 100, duty_n * 100, power * 4 * 1e3)
}

if {[simulate buf $deck $tstop "let diff = v(inp) - v(inn)\nlet ib = -i(Vddb)\nwrdata [file join $run buf.txt] diff v(ph_p) v(ph_n) ib"]} {
    set result [analyse $buffer_script [file join $run buf.txt] $vdd_value $period]
    if {[llength $result] == 5} {
        lassign $result delay_p delay_n duty_p duty_n power
        puts [format "buf_delay_ps = %.1f %.1f  buf_skew_ps = %.1f  buf_duty_pct = %.1f %.1f  buf_power8_mw = %.3f" \
            $delay_p $delay_n [expr {abs($delay_p - $delay_n)}] $duty_p $duty_n $power]
        if {$power > 1.3} { fail "eight phase buffers take $power mW" }
    }
}

# ---- verdict ----------------------------------------------------------------

if {[llength $failures]} {
    puts "div: [llength $failures] failure(s)"
    exit 1
}
puts "div: pass"
