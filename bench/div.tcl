#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# div.tcl  detector, divider and phase buffer bench at one corner
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]
bench::init div

# ---- Settings ----------------------------------------------------------------

set ref_period   4e-9
set lead         50e-12
set swing        0.3
set edge         20e-12
set div_freqs    {3 4 5 6 7 8 9 10 12 14 16 18 20}
set div_needed   {3 4 5 6 7}
set div_periods  3
set buffer_freq  4

set vdd     $bench::vdd
set kit     [bench::kit_include INVx3_ASAP7_75t_R]
set figures {}

# Design checks are collected, so that every block is reported before the
# bench fails on them.
set failures {}
proc finding {text} {
    global failures
    lappend failures $text
    bench::note "FAIL: $text"
}

# ---- Detector -------------------------------------------------------------------

set start 1e-9
set stop  [expr {$start + 2 * $ref_period}]
set pfd {}
foreach {case ref_delay fb_delay} [list zero $start $start ref_leads $start [expr {$start + $lead}] \
        fb_leads [expr {$start + $lead}] $start] {
    set wave [file join $bench::dir pfd_$case.txt]
    set deck [bench::fill div_pfd [dict create \
        header     $bench::header \
        netlist    $bench::netlist \
        kit        $kit \
        ref_delay  $ref_delay \
        fb_delay   $fb_delay \
        edge       $edge \
        high       [expr {$ref_period / 2 - $edge}] \
        period     $ref_period \
        pump_i     [bench::pump_fins pump_i] \
        pump_p     [bench::pump_fins pump_p] \
        stop       $stop \
        stop_lines [bench::stop_lines] \
        wave       $wave]]
    set before [bench::cpu_seconds]
    bench::check_stop pfd_$case [bench::ngspice pfd_$case $deck] $stop
    set cpu_per_ns [expr {([bench::cpu_seconds] - $before) / ($stop * 1e9)}]
    set result [bench::figures [bench::python divfigures detector $wave $vdd] pfd_$case]
    dict for {name value} $result { dict set figures pfd_${case}_$name $value }
    dict set pfd $case $result
}
dict set figures pfd_cpu_s_per_ns [format %.2f $cpu_per_ns]

set zero [dict get $pfd zero]
if {[dict get $zero up_ps] < 30 || [dict get $zero dn_ps] < 30} { finding "detector pulses under 30 ps at zero phase error" }
set lead_ps [expr {0.6 * $lead * 1e12}]
set leading [dict get $pfd ref_leads]
set lagging [dict get $pfd fb_leads]
set sign wrong
if {[dict get $leading up_ps] - [dict get $leading dn_ps] > $lead_ps
        && [dict get $lagging dn_ps] - [dict get $lagging up_ps] > $lead_ps} {
    set sign +1
}
dict set figures pfd_gain_sign $sign
if {$sign ne "+1"} { finding "detector gain sign" }

# ---- Converter and divider -------------------------------------------------------

# The first divider period is not counted, because the stages leave the
# operating point in an arbitrary state and the first output edge can come
# after a partial count. A run that stalls above the frequencies the loop
# needs marks the top of the range rather than failing the bench.
set fmax 0
set still_exact 1
foreach f $div_freqs {
    set period [expr {1e-9 / $f}]
    set stop   [expr {(16 * ($div_periods + 2) + 2) * $period}]
    # At ff a 5 ps limit stalls on the first input edge below 7 GHz.
    set step   [expr {min(2.5e-12, $period / 40)}]
    set wave   [file join $bench::dir div_$f.txt]
    set deck [bench::fill div_divider [dict create \
        header     $bench::header \
        netlist    $bench::netlist \
        divider    [bench::path spice divider.sp] \
        swing      $swing \
        edge       $edge \
        high       [expr {$period / 2 - $edge}] \
        period     $period \
        stop       $stop \
        step       $step \
        stop_lines [bench::stop_lines] \
        wave       $wave]]
    set output [bench::ngspice div_$f $deck {} [expr {$f in $div_needed}]]
    if {[bench::stalled $output]} {
        bench::note "div_$f: stalled, top of the divider sweep"
        set still_exact 0
        continue
    }
    bench::check_stop div_$f $output $stop
    set result [bench::figures [bench::python divfigures divider $wave $vdd] div_$f]
    dict set figures div_ratio_${f}ghz [dict get $result counts]
    set exact [dict get $result exact]
    if {$exact && $still_exact} { set fmax $f } else { set still_exact 0 }
    if {!$exact && $f in $div_needed} { finding "divider does not divide by 16 at $f GHz" }
}
dict set figures div_fmax_ghz $fmax
if {$fmax == [lindex $div_freqs end]} { bench::note "div_fmax_ghz is the top of the sweep" }

# ---- Phase buffers ----------------------------------------------------------------

set period [expr {1e-9 / $buffer_freq}]
set stop   [expr {12 * $period}]
set wave   [file join $bench::dir buf.txt]
set deck [bench::fill div_buffer [dict create \
    header     $bench::header \
    netlist    $bench::netlist \
    kit        $kit \
    swing      $swing \
    edge       $edge \
    high       [expr {$period / 2 - $edge}] \
    period     $period \
    stop       $stop \
    stop_lines [bench::stop_lines] \
    wave       $wave]]
bench::check_stop buf [bench::ngspice buf $deck] $stop
set result [bench::figures [bench::python divfigures buffers $wave $vdd $period] buf]
set figures [dict merge $figures $result]
if {[dict get $result buf_power8_mw] > 1.3} { finding "eight phase buffers take [dict get $result buf_power8_mw] mW" }

# ---- Figures ---------------------------------------------------------------------

bench::report $figures
if {[llength $failures]} { bench::fail "[llength $failures] design check(s) failed: [join $failures {; }]" }
