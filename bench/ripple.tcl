#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ripple.tcl  transistor loop in lock under supply ripple
# ----------------------------------------------------------------------------

set ripple_script [file normalize [info script]]
source [file join [file dirname $ripple_script] .. scripts bench.tcl]
source [bench::path scripts looprun.tcl]

# RIPPLE_FORM=power runs the loop in lock without ripple, each block group on
# a supply meter of its own, for the power split outside CI.
set form ripple
if {[info exists env(RIPPLE_FORM)] && $env(RIPPLE_FORM) ne ""} { set form $env(RIPPLE_FORM) }
if {$form ni {ripple power}} { bench::fail "RIPPLE_FORM must be ripple or power, not '$form'" }
bench::init [expr {$form eq "power" ? "power" : "ripple"}]

# ---- Settings ----------------------------------------------------------------

# ring points, as the loop bench takes them
set point_stop  3e-9
set point_step  2p
set point_retry {1.5p}

# start in lock, as the loop bench's short runs
set period          4e-9
set short_clamp     2.5e-9
set short_enable    12e-9
set free_extensions 6
set ring_settled    1e-4
set free_error      40e-12

# ripple on the loop's supply
set ripple_pp    20e-3
set ripple_hz    25e6
set source_ohms  0.1
set ripple_stop  200e-9
set tie_window   100e-9
set ring_period  250e-12
set least_edges  396

# power split: whole reference cycles after the enable, as the loop's power figure
set power_cycles 10
set power_stop   100e-9

# RIPPLE_STEP sets the maximum step outside signoff, for the step check.
set step 2.5p
if {[info exists env(RIPPLE_STEP)] && $env(RIPPLE_STEP) ne ""} { set step $env(RIPPLE_STEP) }
if {[catch {bench::spice_value $step} seconds] || $seconds <= 0 || $seconds > 5e-12} {
    bench::fail "RIPPLE_STEP '$step' is not a step of at most 5 ps"
}

set vdd $bench::vdd
foreach cell {ring divider pump_filter pll_core} { bench::need [bench::path spice $cell.sp] }
looprun::configure vdd $vdd period $period ring_settled $ring_settled free_extensions $free_extensions \
    short_error $free_error loop_steps [list $step] point_stop $point_stop point_step $point_step \
    point_retry $point_retry

# The supply-ripple row is given at the typical corner only, and the 200 ns
# transient is too long to run at the others for nothing.
if {$bench::corner ne "tt"} {
    bench::fail "the supply-ripple row and the power split are given at the typical corner only, not at $bench::corner"
}

# ---- Run record ----------------------------------------------------------------

if {[catch {exec git -C [bench::path] rev-parse --short HEAD} commit]} {
    set commit "unknown (not a git checkout)"
} elseif {![catch {exec git -C [bench::path] status --porcelain --untracked-files=no} changes] && $changes ne ""} {
    append commit " with local changes"
}
set run_name "$form bench at commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC,\
    corner $bench::corner, max step $step"
bench::note "run: $run_name"

# ---- Supply groups ----------------------------------------------------------------

# instances of pll_core by supply group, for the power split
set supply_groups {
    ring    {xring}
    bias    {xbias xstart}
    pumps   {xpumps}
    pfd     {xpfd}
    divider {xconv0 xconv1 xconv2 xconv3 xdiv}
    buffers {xphase0 xphase1 xphase2 xphase3 xphase4 xphase5 xphase6 xphase7}
}

# ---- Lock point ----------------------------------------------------------------------

set lock_point [looprun::lock_point]
dict with lock_point {}

# K_v of the band's ring points either side of the lock point
set step_start [bench::cpu_seconds]
set below ""
set above ""
foreach vctrl [lsort -real [dict keys $points]] {
    if {$vctrl <= $vlock} { set below $vctrl }
    if {$vctrl > $vlock && $above eq ""} { set above $vctrl }
}
if {$below eq "" || $above eq ""} { bench::fail "no ring points of band $band either side of $vlock V" }
set kv [expr {([dict get $points $below] - [dict get $points $above]) / ($above - $below)}]
if {$kv <= 0} { bench::fail "band $band does not slow as vctrl rises between $below and $above V" }
bench::note [format "K_v %.2f GHz/V between the ring points at %s and %s V" [expr {$kv / 1e9}] $below $above]

# ---- Free run --------------------------------------------------------------------

# The ripple deck without ripple, as the loop bench's free run: the ring
# clamped, released, and run until it holds its period before the enable.
set fill [dict create source_ohms $source_ohms ripple_amplitude 0 ripple_hz $ripple_hz ripple_start $short_enable \
    meters "" meter_ic "" saves "v(ph0) v(vdd)"]
set options [list header $bench::header netlist $bench::netlist osc tran div tran pump tran vdd $vdd \
    vlock $vlock band $band enable $short_enable ic [bench::bias_at $bias_table $vlock] refdelay 1 \
    stop $ripple_stop control 0 clamp $short_clamp swing $ring_swing template ripple fill $fill]
lassign [looprun::free_run $options] free_period enable
set vstart [format %.5f [expr {$vlock - (16 / $period - 16 / $free_period) / $kv}]]
bench::note [format "free: ring at %.4f GHz at %s V, enable at %.2f ns, run from %s V" \
    [expr {16 / $free_period / 1e9}] $vlock [expr {$enable * 1e9}] $vstart]

# ---- Power split ----------------------------------------------------------------------

if {$form eq "power"} {
    set meters ""
    set meter_ic ""
    foreach group [dict keys $supply_groups] {
        append meters [format "Vsupply_%-8s vdd vdd_%-8s 0\n" $group $group]
        append meter_ic " v(vdd_$group)=[format %.4f $vdd]"
    }
    set saves [join [lmap group [dict keys $supply_groups] {string cat vsupply_$group#branch}]]
    set record [file join $bench::dir power_split.txt]
    set currents [join [lmap group [dict keys $supply_groups] {string cat i(vsupply_$group)}]]
    dict set fill meters $meters
    dict set fill meter_ic $meter_ic
    dict set fill saves $saves
    dict set fill ripple_start $enable
    dict set options fill $fill
    dict set options enable $enable
    dict set options vlock $vstart
    dict set options ic [bench::bias_at $bias_table $vstart]
    dict set options stop $power_stop
    dict set options record [list $record "v(ref) $currents i(vdd)"]
    dict set options supplies $supply_groups

    looprun::run power "power run" $options 0 $power_cycles [loopdeck::vectors p0 n0] [list $step]
    set start [bench::cpu_seconds]
    set figures [bench::figures [bench::python ripple power $record $vdd $power_cycles] "power split"]
    bench::note "cpu: power split [format %.1f [expr {[bench::cpu_seconds] - $start}]] s"
    bench::report $figures
    bench::note "figures by run: every figure from the power run (power.log), $power_cycles reference cycles"
    bench::note "cpu: total [bench::cpu_seconds] s"
    exit 0
}

# ---- Ripple run -------------------------------------------------------------------------

set record [file join $bench::dir ripple_phase.txt]
dict set fill ripple_amplitude [expr {$ripple_pp / 2}]
dict set fill ripple_start $enable
dict set options fill $fill
dict set options enable $enable
dict set options vlock $vstart
dict set options ic [bench::bias_at $bias_table $vstart]
dict set options until $ripple_stop
dict set options record [list $record "v(ph0) v(vdd) i(vdd)"]
bench::note [format "ripple: %.0f mV pp at %.0f MHz on vdd through %s Ohm from %.2f ns, run to %.0f ns at max step %s" \
    [expr {$ripple_pp * 1e3}] [expr {$ripple_hz / 1e6}] $source_ohms [expr {$enable * 1e9}] \
    [expr {$ripple_stop * 1e9}] $step]
looprun::run ripple "ripple run" $options 0 1 [loopdeck::vectors p0 n0] [list $step]

# ---- Time interval error ------------------------------------------------------------

# ph0 rising through half the nominal supply, against an ideal 4.0 GHz clock
set start [bench::cpu_seconds]
set from [expr {$ripple_stop - $tie_window}]
set found [bench::figures [bench::python ripple tie $record [expr {$vdd / 2}] $from $ripple_stop $ring_period \
    $ripple_hz $least_edges] "ripple tie"]
bench::note "cpu: tie [format %.1f [expr {[bench::cpu_seconds] - $start}]] s"
bench::note [format "tie over %.0f to %.0f ns: %d rising edges of ph0 at %.3f V; vdd %s mV pp, %s mV pp at %.0f MHz" \
    [expr {$from * 1e9}] [expr {$ripple_stop * 1e9}] [dict get $found edges] [expr {$vdd / 2}] \
    [dict get $found vdd_pp_mv] [dict get $found vdd_tone_pp_mv] [expr {$ripple_hz / 1e6}]]

# The ripple starts some 85 ns before the window, so each half of the window
# is logged: a loop still settling from the ripple's onset reads unequal
# halves or a shift of their means.
bench::note [format "tie by half of the window: %s and %s ps pp, the later half's mean %s ps off the earlier's" \
    [dict get $found early_pp_ps] [dict get $found late_pp_ps] [dict get $found late_shift_ps]]

set figures {}
foreach name {tie_pp_ps tie_rms_ps tie_tone_pp_ps} { dict set figures $name [dict get $found $name] }
bench::report $figures
bench::note "figures by run: every figure from the ripple run (ripple.log), $run_name"
puts "figures by run: every figure from the ripple run, $run_name"
bench::note "cpu: total [bench::cpu_seconds] s"
