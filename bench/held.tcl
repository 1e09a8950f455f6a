#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# held.tcl  ring and divider with UP or DN held
# ----------------------------------------------------------------------------

set held_script [file normalize [info script]]
source [file join [file dirname $held_script] .. scripts bench.tcl]

# A job runs one transient of the bench in a child process, logging to its own file.
set job [expr {[lindex $argv 0] eq "job" ? [lindex $argv 1] : ""}]
bench::init [expr {$job eq "" ? "held" : $job}]
source [bench::path scripts ring_runs.tcl]
if {$job ne ""} { run_job $job }
set common [common_values]

# ---- Tuning window and lock bias of every band --------------------------------

# The lock bias of a band is where its tuning line through the ends and the
# middle of its window meets 4.0 GHz. The middle is needed, since the line
# through the ends alone put the lock bias at ff up to 15 mV high, where the
# held rings ran near 3.1 GHz.
lassign [bench::window] low high bias_table
bench::cpu_step window
band_sweep $held_script $low $high $bias_table 1 0
bench::cpu_step tuning_points

# ---- Operating points -----------------------------------------------------------

# One DC deck gives every start. The ends of the pump's output range come
# from a copy with the pulse held and vctrl free, the lock bias of each band
# from a copy with the pumps idle and vctrl forced.
set starts [bench::figures [bench::python tuning starts [file join $bench::dir tuning.csv]] starts]
set copies "Xup_end  hi lo lo hi vctrl_up_end vdd pd hold held_bias\n"
append copies "Xdn_end  lo hi hi lo vctrl_dn_end vdd pd hold held_bias\n"
for {set band 0} {$band < 8} {incr band} {
    set vlock [dict get $starts start_b$band]
    bench::note "band $band held runs start at vctrl $vlock V"
    append copies "Xlock_b$band  lo hi lo hi vctrl_lock_b$band vdd pd hold held_bias\n"
    append copies "Vlock_b$band  vctrl_lock_b$band 0 $vlock\n"
}
set deck [bench::fill ring_held_dc [dict create \
    header  $bench::header \
    netlist $bench::netlist \
    ring    [bench::path spice ring.sp] \
    pumps   [bench::path spice pump_filter.sp] \
    copies  $copies]]
set output [bench::ngspice held_dc $deck]

set operating {}
foreach {-> node value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
    if {[string is double -strict $value]} { dict set operating [string tolower $node] $value }
}

# Node voltages of one DC copy, renamed for the held deck. The ring outputs
# are left out, since the ring starts in its own mode, and so are the band
# switches, which belong to another band.
proc held_start {copy} {
    global operating
    if {![dict exists $operating vctrl_$copy]} { bench::fail "held_dc: no vctrl for copy $copy" }
    set nodes [dict create vctrl [dict get $operating vctrl_$copy]]
    dict for {node value} $operating {
        if {![string match x$copy.* $node] || [string first # $node] >= 0} continue
        set local [string range $node [string length x$copy.] end]
        if {[regexp {^[pn][0-3]$} $local] || [string match *xband* $local]} continue
        dict set nodes [regsub {^xring\.} $local xload.xring.] $value
    }
    foreach needed {vbn vbp xbias.replica} {
        if {![dict exists $nodes $needed]} { bench::fail "held_dc: no $needed for copy $copy" }
    }
    return $nodes
}
foreach {copy pulse} {up_end up dn_end dn} {
    set nodes [held_start $copy]
    bench::note "$pulse held, end of the pump range: vctrl [format %.4f [dict get $nodes vctrl]] V,\
        vbp [format %.4f [dict get $nodes vbp]] V, vbn [format %.4f [dict get $nodes vbn]] V"
}
bench::cpu_step held_dc

# ---- Held runs ------------------------------------------------------------------------

set calls {}
set held_vctrl {}
for {set band 0} {$band < 8} {incr band} {
    foreach pulse {up dn} {
        foreach start {lock end} {
            if {$start eq "end" && $band ni $end_bands} continue
            set tag held_b${band}_${pulse}_$start
            if {$start eq "lock"} {
                set nodes [held_start lock_b$band]
                set ghz [dict get $starts start_ghz_b$band]
            } else {
                set nodes [held_start ${pulse}_end]
                set ghz 0
            }
            lappend calls $tag [list held_run $tag $band $pulse $nodes $ghz]
            dict set held_vctrl $tag [dict get $nodes vctrl]
        }
    }
}
set results [run_calls $held_script $calls]

set counts {}
foreach {tag call} $calls {
    set result [dict get $results $tag]
    set count [dict get $result count]
    lappend counts $count
    bench::note [format "%s: %s from vctrl %.4f V, %s, count %d over %d divider cycles, %d of them\
        from %.1f ns, ring %.3f GHz, swing %.0f mV (%+.2f %% over the last cycle), vctrl %.4f V,\
        vbp %.4f V at %.1f ns, %.1f s CPU" \
        $tag [string toupper [lindex $call 3]] [dict get $held_vctrl $tag] [dict get $result state] $count \
        [dict get $result cycles] [dict get $result steady_cycles] [dict get $result steady_ns] \
        [dict get $result ring_ghz] [dict get $result swing_mv] [dict get $result swing_pct] \
        [dict get $result vctrl_v] [dict get $result vbp_v] [dict get $result end_ns] [dict get $result cpu_s]]
}
set fastest [dict get $results held_b0_up_end]
bench::cpu_step held_runs

# ---- Figures ---------------------------------------------------------------------------

# A stopped ring or divider is a finding, not a bench failure: its count is
# 0 and the worst count is the figure.
set figures [bench::figures [bench::python tuning worst {*}$counts] worst]
dict set figures fast_swing_mv [format %.4g [dict get $fastest swing_mv]]
dict set figures fast_ring_ghz [format %.5g [dict get $fastest ring_ghz]]
set total [bench::cpu_seconds]
bench::note "cpu: total $total s"
dict set figures held_cpu_s $total
bench::report $figures
