#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl  block figures, loop model, lock and jitter at a corner
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. scripts blocks.tcl]
bench::init model

set bands       {0 1 2 3 4 5 6 7}
set start_band  4
set params      [file join $bench::dir PARAMS.json]
set lock_script [bench::path bench logic lock_from_reset.py]
set jitter_tcl  [bench::path scripts jitter.tcl]
bench::need [bench::path model loop.py] [bench::path model plant.py] $lock_script $jitter_tcl
foreach tool {ngspice python3} {
    if {[auto_execok $tool] eq ""} { bench::fail "$tool is not on the path" }
}

# ---- Tuning window and DC figures ---------------------------------------------

lassign [bench::window] low high table
set pumps [blocks::pumps $low $high]
lassign [blocks::preset] preset tap
bench::note "preset: [format %.4f $preset] V through [format %.0f $tap] Ohm"
blocks::lap window_dc

# ---- Ring curves and gains -----------------------------------------------------

lassign [blocks::curves $bands $low $high $table] curves gains
blocks::lap ring_gains

# ---- Pump range, filter, detector, one-shot and start-up ----------------------------

# Node capacitance and detector delay hardly move with vctrl, so both are
# taken at the preset, inside the window, with the one-shot's pulse. The start-up ring runs in the
# band the search tries first.
set at [format %.5f [expr {min($high, max($low, $preset))}]]
set figures [dict merge [dict create window_low_v $low window_high_v $high preset_v $preset tap_ohm $tap] \
    [blocks::scalars $at $table $start_band $tap]]

# ---- Parameter set --------------------------------------------------------------

set summary [blocks::params $params "bench/model.tcl, corner $bench::corner, [blocks::origin]" \
    $figures $curves $gains $pumps]
blocks::lap params
set lock_band [dict get $summary lock_band]
set lock_vctrl [dict get $summary lock_vctrl_v]

# ---- Loop model -------------------------------------------------------------------

set model [bench::figures [bench::python loop figures $params] "loop.py figures"]
foreach name {bw_min_mhz bw_max_mhz zeta_min} {
    if {![dict exists $model $name]} { bench::fail "loop.py figures printed no $name" }
}
blocks::lap loop_model

# ---- Lock from reset ----------------------------------------------------------------

set lock_dir [file join $bench::dir lock]
file mkdir $lock_dir
set lock_log [file join $lock_dir lock_from_reset.log]
if {[catch {exec python3 $lock_script $params $lock_dir 2> $lock_log} output]} {
    bench::fail "lock_from_reset.py: $output, see $lock_log"
}
set lock [bench::figures $output "lock_from_reset.py"]
if {![dict exists $lock lock_us]} { bench::fail "lock_from_reset.py printed no lock_us" }
bench::note "lock from reset in band [dict get $lock band]"
blocks::lap lock_from_reset

# ---- Random jitter at the typical corner -----------------------------------------------

set jitter {}
if {$bench::corner eq "tt"} {
    source $jitter_tcl
    set found [jitter::run $bench::header $bench::netlist [file join $bench::dir jitter] $lock_band \
        $lock_vctrl [bench::bias_at $table $lock_vctrl] $params]
    if {![dict exists $found rj_ps]} { bench::fail "jitter::run returned no rj_ps" }
    dict for {name value} $found {
        if {[string match rj*_ps $name]} { dict set jitter $name $value }
    }
} else {
    bench::note "random jitter is estimated at tt only"
}

# ---- Figures ---------------------------------------------------------------------------

set result [dict create \
    bw_min_mhz       [dict get $model bw_min_mhz] \
    bw_max_mhz       [dict get $model bw_max_mhz] \
    zeta_min         [dict get $model zeta_min] \
    lock_us          [dict get $lock lock_us]]
set result [dict merge $result $jitter]
foreach band $bands {
    foreach kind {kv kp} {
        dict set result ${kind}_b${band}_ghz_per_v [dict get $summary ${kind}_b${band}_ghz_per_v]
    }
}
dict set result lock_band         $lock_band
dict set result lock_vctrl_v      $lock_vctrl
dict set result icp1_ua           [dict get $summary icp1_ua]
dict set result icp2_ua           [dict get $summary icp2_ua]
dict set result gmb_ms            [dict get $summary gmb_ms]
dict set result c1_pf             [format %.4g [expr {[dict get $figures c1_f] * 1e12}]]
dict set result c2_pf             [format %.4g [expr {[dict get $figures c2_f] * 1e12}]]
dict set result detector_delay_ps [format %.4g [expr {[dict get $figures detector_delay_s] * 1e12}]]
dict set result reset_pulse_ps    [format %.4g [expr {[dict get $figures reset_pulse_s] * 1e12}]]
dict set result kick_limit_ps     [format %.4g [expr {[dict get $figures kick_limit_s] * 1e12}]]
dict set result window_low_v      $low
dict set result window_high_v     $high
dict set result preset_v          [format %.4f $preset]
dict set result preset_share_pct  [format %.1f [expr {100.0 * ($preset - $low) / ($high - $low)}]]
dict set result tap_kohm          [format %.4g [expr {$tap / 1e3}]]
dict set result startup_us        [format %.4g [expr {[dict get $figures startup_s] * 1e6}]]
dict set result vctrl_min_v       [format %.4f [dict get $figures vctrl_min_v]]
dict set result vctrl_max_v       [format %.4f [dict get $figures vctrl_max_v]]
dict set result cpu_s             [bench::cpu_seconds]
bench::note "cpu: total [dict get $result cpu_s] s"
bench::report $result
