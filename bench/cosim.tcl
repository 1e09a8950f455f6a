#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cosim.tcl  pll_ctrl in ngspice from reset to lock
# ----------------------------------------------------------------------------

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts corners.tcl]

# ---- Settings ------------------------------------------------------------------

set corner       tt
set sources      {pll_ctrl_cosim.sv pll_ctrl.sv reset_sync.sv fb_counter.sv gray_sync.sv}
set top          pll_ctrl_cosim
set ref_delay    2n
set release      20n
set logic_delay  10p
set step         10p
set max_step     10p
set limit        10u
set windows      2
set window       256n
set target_hz    4.0e9

# ---- Environment and log -----------------------------------------------------

# The loop is fitted at tt and no corner bears on the run, so only the run
# folder is taken from signoff.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build cosim]
}
file mkdir $dir
set bench::name cosim
set bench::dir  $dir
set bench::log  [open [file join $dir cosim_bench.log] w]
bench::note "cosim bench in $dir"

# a plant file other than the committed fit may be named on the command line
set plant [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [bench::path tests cases plant_tt.json]}]

# ---- Plant figures ---------------------------------------------------------------

proc read_plant {path corner} {
    set plant [json::json2dict [bench::read_text $path]]
    foreach key {corner generated_by n_div kv_hz_per_v kp_hz_per_v lock_vctrl_v icp1_a icp2_a gmb_s c1_f c2_f
                 detector_delay_s preset_v tap_ohm startup_s vctrl_min_v vctrl_max_v} {
        if {![dict exists $plant $key]} { bench::fail "[file tail $path] has no $key" }
    }
    if {[dict get $plant corner] ne $corner} {
        bench::fail "[file tail $path] is fitted to [dict get $plant corner], not $corner"
    }
    return $plant
}

# One B-source a band: the band's line through its 4.0 GHz point in GHz,
# weighted by the band code's nearness, and the sum of them all.
proc band_lines {plant target_hz} {
    set lines ""
    set terms {}
    for {set band 0} {$band < 8} {incr band} {
        foreach key {kv_hz_per_v kp_hz_per_v lock_vctrl_v} {
            if {![dict exists $plant $key $band]} { bench::fail "plant: band $band has no $key" }
        }
        set kv    [expr {1e-9 * [dict get $plant kv_hz_per_v $band]}]
        set kp    [expr {1e-9 * [dict get $plant kp_hz_per_v $band]}]
        set point [dict get $plant lock_vctrl_v $band]
        if {!($kv < 0) || !($kp < 0)} { bench::fail "plant: band $band gains are not negative" }
        append lines [format "Bband%d   band%d_f  0  v = max(1 - abs(v(code) - %d), 0) * (%.6g + %.6g * (v(vclamp) - %.6f) + %.6g * v(offset))\n" \
            $band $band $band [expr {1e-9 * $target_hz}] $kv $point $kp]
        lappend terms "v(band${band}_f)"
    }
    return [list [string trimright $lines] [join $terms " + "]]
}

# ---- Logic library ---------------------------------------------------------------

# Builds the shared object of the wrapper with ngspice's Verilator script.
# The script names its output after the first .v source, and the sources here
# are .sv, so the result is renamed.
proc build_logic {sources top} {
    if {[auto_execok verilator] eq ""} { bench::fail "verilator is not on the path" }
    set folder [file join $bench::dir verilator]
    file delete -force $folder
    file mkdir $folder
    set paths [lmap source $sources { bench::path rtl $source }]
    bench::need {*}$paths
    set log [file join $bench::dir verilator.log]
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice vlnggen -- --build-jobs 1 --top-module $top {*}$paths > $log 2>@1} message]
    cd $here
    set output [bench::read_text $log]
    if {$status || [regexp {%Error} $output]} { bench::fail "vlnggen failed, see $log" }
    set built [file join $folder .so]
    if {![file exists $built]} { bench::fail "vlnggen wrote no shared object, see $log" }
    set library [file join $folder $top.so]
    file rename -force $built $library
    bench::note "logic: $top.so built in [expr {([clock milliseconds] - $start) / 1000.0}] s wall"
    return $library
}

# ---- Run -------------------------------------------------------------------------

set table [corners [bench::path signoff pll.limits.toml]]
if {![dict exists $table $corner]} { bench::fail "no corner $corner in signoff/pll.limits.toml" }
set vdd [dict get $table $corner vdd]
set values [read_plant $plant $corner]
bench::note "plant: [file tail $plant], [dict get $values generated_by]"
set library [build_logic $sources $top]
bench::cpu_step build

# The detector's flip-flops add their rise delay and the input bridge 1 ps,
# and the reset path adds the and, or and fall delays.
set delay [dict get $values detector_delay_s]
set pulse [expr {[dict exists $values reset_pulse_s] ? [dict get $values reset_pulse_s] : $delay}]
if {$delay < 3e-12 || $pulse < 4e-12} { bench::fail "plant: detector delay or reset pulse under the gate delays" }
lassign [band_lines $values $target_hz] lines sum

set deck [bench::fill cosim_loop [dict create \
    source       "[file tail $plant], [dict get $values generated_by]" \
    vdd          $vdd \
    half         [expr {$vdd / 2}] \
    ref_delay    $ref_delay \
    release      $release \
    release_end  [format %.4g [expr {[bench::spice_value $release] + 20e-12}]] \
    library      $library \
    logic_delay  $logic_delay \
    startup      [format %.5g [dict get $values startup_s]] \
    clock_delay  [format %.5g [expr {$delay - 2e-12}]] \
    reset_delay  [format %.5g [expr {$pulse - 3e-12}]] \
    icp1         [format %.5g [dict get $values icp1_a]] \
    icp2         [format %.5g [dict get $values icp2_a]] \
    c1           [format %.5g [dict get $values c1_f]] \
    c2           [format %.5g [dict get $values c2_f]] \
    rgmb         [format %.5g [expr {1.0 / [dict get $values gmb_s]}]] \
    preset       [format %.5g [dict get $values preset_v]] \
    tap          [format %.5g [dict get $values tap_ohm]] \
    vmin         [format %.5g [dict get $values vctrl_min_v]] \
    vmax         [format %.5g [dict get $values vctrl_max_v]] \
    lines        $lines \
    sum          $sum \
    n            [dict get $values n_div] \
    step         $step \
    limit        $limit \
    max_step     $max_step \
    after        [expr {$windows * [bench::spice_value $window]}]]]
set output [bench::ngspice cosim $deck]
bench::cpu_step run

# ---- Figures -----------------------------------------------------------------------

# A run that never locks stops at the time limit, and a locked one at the
# planned time after the lock.
if {[regexp {(?n)^figure planned = (\S+)} $output -> planned]} {
    bench::check_stop cosim $output $planned
} elseif {[regexp {(?n)^figure fail_max = (\S+)} $output -> fail] && $fail > $vdd / 2} {
    bench::fail "band_fail rose before any lock"
} else {
    bench::check_stop cosim $output [bench::spice_value $limit]
    bench::fail "no lock within $limit of reset"
}
if {[regexp {(?n)^settled: .*$} $output settled]} { bench::note $settled }
set found [bench::figures [bench::python cosim figures [file join $dir cosim.log] $vdd] cosim.py]
foreach figure {lock_us band} {
    if {![dict exists $found $figure]} { bench::fail "cosim.py printed no $figure" }
}
bench::cpu_step figures

# ---- Model beside it -----------------------------------------------------------------

# The logic bench's plant runs the same logic from reset on the same parameter
# file; its figures are logged beside the co-simulated ones.
set script [bench::path bench logic lock_from_reset.py]
bench::need $script
if {[catch {exec python3 $script $plant [file join $dir model] 2>@1} model_output]} {
    bench::fail "lock_from_reset.py: $model_output"
}
bench::write_text [file join $dir model.log] $model_output
if {![regexp {(?n)^lock_us = (\S+)$} $model_output -> model_lock] || ![string is double -strict $model_lock]
        || ![regexp {(?n)^band = (\d+)$} $model_output -> model_band]} {
    bench::fail "lock_from_reset.py printed no lock_us or band, see model.log"
}
set lock_us [dict get $found lock_us]
bench::note [format "model: lock_us %s, band %s; co-simulation %s us, band %s, %+.2f %% from the model" \
    $model_lock $model_band $lock_us [dict get $found band] [expr {100.0 * ($lock_us - $model_lock) / $model_lock}]]
bench::cpu_step model
bench::note "cpu: total [bench::cpu_seconds] s"
bench::report $found
