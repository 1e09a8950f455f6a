#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cosim.tcl  pll_ctrl in ngspice from reset to lock
# ----------------------------------------------------------------------------

package require json

source [file join [file dirname [info script]] .. scripts bench.tcl]
source [file join $bench::root scripts corners.tcl]

# ---- Settings ------------------------------------------------------------------

set corner       tt
set sources      {pll_ctrl_cosim.sv pll_ctrl.sv reset_sync.sv fb_counter.sv gray_sync.sv}
set top          pll_ctrl_cosim
set ref_delay    2n
set release      20n
set logic_delay  50p
set step         100p
set max_step     100p
set guard        6g
set limit        15u
set windows      2
set window       256n
set grid_points  9

bench::init cosim

# a plant file other than the committed fit may be named on the command line
set plant [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [bench::path tests cases plant_tt.json]}]

# ---- Typical corner ------------------------------------------------------------

# The behavioural loop is fitted to the typical corner, so the detector runs
# there too, whatever corner the bench is called for.
proc typical_header {corner} {
    set table [corners [bench::path signoff pll.limits.toml]]
    if {![dict exists $table $corner]} { bench::fail "no corner $corner in signoff/pll.limits.toml" }
    set values [dict get $table $corner]
    set config [bench::read_text [bench::path signoff pll.toml]]
    if {![regexp {(?n)^\[spice\]\s*\noptions\s*=\s*"([^"]*)"} $config -> options]} {
        bench::fail "signoff/pll.toml has no \[spice\] options line"
    }
    set models [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_[string toupper [dict get $values process]].pm]
    bench::need $models
    set text "* header of corner $corner, written by bench/cosim.tcl\n"
    append text ".include $models\n"
    append text ".option seed=1 $options\n"
    append text ".temp [dict get $values temp]\n"
    append text ".param vdd=[dict get $values vdd]\n"
    foreach {key value} [dict get $values params] { append text ".param $key=$value\n" }
    set path [file join $bench::dir header_$corner.spice]
    bench::write_text $path $text
    return [list $path [dict get $values vdd]]
}

# ---- Plant figures ---------------------------------------------------------------

proc read_plant {path corner} {
    set plant [json::json2dict [bench::read_text $path]]
    foreach key {corner generated_by bands kp_hz_per_v icp1_a icp2_a gmb_s c1_f c2_f preset_v tap_ohm startup_s vctrl_min_v vctrl_max_v n_div} {
        if {![dict exists $plant $key]} { bench::fail "[file tail $path] has no $key" }
    }
    if {[dict get $plant corner] ne $corner} {
        bench::fail "[file tail $path] is fitted to [dict get $plant corner], not $corner"
    }
    return $plant
}

# Frequency of a band's measured points at vctrl, linear between them and
# along the end segments beyond them.
proc band_frequency {points frequencies vctrl} {
    set last [expr {[llength $points] - 2}]
    for {set k 0} {$k < $last && $vctrl > [lindex $points [expr {$k + 1}]]} {incr k} {}
    set v0 [lindex $points $k]
    set v1 [lindex $points [expr {$k + 1}]]
    set f0 [lindex $frequencies $k]
    set f1 [lindex $frequencies [expr {$k + 1}]]
    return [expr {$f0 + ($f1 - $f0) * ($vctrl - $v0) / ($v1 - $v0)}]
}

# Instance parameters of vco_bands: every band's curve at the common points.
proc tuning_lines {plant grid_points} {
    set bands [dict get $plant bands]
    set low Inf
    set high -Inf
    for {set band 0} {$band < 8} {incr band} {
        if {![dict exists $bands $band vctrl_v] || ![dict exists $bands $band f_hz]} {
            bench::fail "plant: band $band has no tuning curve"
        }
        set points [dict get $bands $band vctrl_v]
        set frequencies [dict get $bands $band f_hz]
        if {[llength $points] < 2 || [llength $points] != [llength $frequencies]} {
            bench::fail "plant: band $band needs two or more points"
        }
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            if {$b <= $a} { bench::fail "plant: band $band vctrl points do not rise" }
        }
        set low  [expr {min($low, [lindex $points 0])}]
        set high [expr {max($high, [lindex $points end])}]
    }

    set lines "+ vlow=[format %.5f $low] vhigh=[format %.5f $high]"
    append lines " vmin=[format %.5f [dict get $plant vctrl_min_v]] vmax=[format %.5f [dict get $plant vctrl_max_v]]"
    append lines " gmb=[format %.5g [dict get $plant gmb_s]] startup=[format %.5g [dict get $plant startup_s]]"
    append lines " n=[dict get $plant n_div]\n+"
    for {set band 0} {$band < 8} {incr band} {
        if {![dict exists $plant kp_hz_per_v $band]} { bench::fail "plant: band $band has no kp" }
        append lines " kp$band=[format %.5g [dict get $plant kp_hz_per_v $band]]"
    }
    for {set band 0} {$band < 8} {incr band} {
        append lines "\n+"
        set points [dict get $bands $band vctrl_v]
        set frequencies [dict get $bands $band f_hz]
        for {set k 0} {$k < $grid_points} {incr k} {
            set vctrl [expr {$low + $k * ($high - $low) / ($grid_points - 1)}]
            append lines " f${band}_$k=[format %.5f [expr {1e-9 * [band_frequency $points $frequencies $vctrl]}]]"
        }
    }
    return $lines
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

lassign [typical_header $corner] header vdd
set values [read_plant $plant $corner]
bench::note "plant: [file tail $plant], [dict get $values generated_by]"
set library [build_logic $sources $top]

set deck [bench::fill cosim_loop [dict create \
    header       $header \
    netlist      $bench::netlist \
    vco          [bench::path spice behavioural vco_bands.sp] \
    pump         [bench::path spice behavioural pump_beh.sp] \
    source       "[file tail $plant], [dict get $values generated_by]" \
    ref_delay    $ref_delay \
    release      $release \
    release_end  [format %.4g [expr {[bench::spice_value $release] + 20e-12}]] \
    library      $library \
    logic_delay  $logic_delay \
    icp1         [format %.5g [dict get $values icp1_a]] \
    icp2         [format %.5g [dict get $values icp2_a]] \
    c1           [format %.5g [dict get $values c1_f]] \
    c2           [format %.5g [dict get $values c2_f]] \
    preset       [format %.5g [dict get $values preset_v]] \
    tap          [format %.5g [dict get $values tap_ohm]] \
    tuning       [tuning_lines $values $grid_points] \
    half         [expr {$vdd / 2}] \
    step         $step \
    limit        $limit \
    max_step     $max_step \
    guard        $guard \
    after        [expr {$windows * [bench::spice_value $window]}] \
    wave         [file join $bench::dir loop.txt]]]
set output [bench::ngspice cosim $deck]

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
set found [bench::figures [bench::python cosim figures [file join $bench::dir cosim.log] $vdd] cosim.py]
bench::note "cpu: [bench::cpu_seconds] s"
bench::report $found
