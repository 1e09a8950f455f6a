#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# bias.tcl  replica bias offsets, loop margin and supply response
# ----------------------------------------------------------------------------

set bias_script [file normalize [info script]]
source [file join [file dirname $bias_script] .. scripts bench.tcl]

# A job runs one transient of the bench in a child process, logging to its own file.
set job [expr {[lindex $argv 0] eq "job" ? [lindex $argv 1] : ""}]
bench::init [expr {$job eq "" ? "bias" : $job}]
source [bench::path scripts ring_runs.tcl]
if {$job ne ""} { run_job $job }
set common [common_values]
if {[catch {exec git -C [bench::path] rev-parse --short HEAD} commit]} {
    set commit "outside git"
} elseif {![catch {exec git -C [bench::path] status --porcelain --untracked-files=no} changes] && $changes ne ""} {
    append commit " with local changes"
}
bench::note "run: bench/bias.tcl at $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"

# ---- Settings ----------------------------------------------------------------

set offset_limit  0.005
set window_limit  0.010
set margin_limit  60.0
set ripple        25e6
set amplitude     0.005
set partial_step  0.005
set partial_stop  1.5e-9
set ripple_band   3
set ripple_onset  4e-9
set ripple_settle 10e-9
set ripple_agree  0.2

# The worst locking band's supply response (MHz/mV) of the cells at f0a4010,
# from make bias_checks at b74576c on 2026-12-23, may grow by supply_spread
# at most. Partial runs of 1.5 ns and 2 ns on the same cells differ by up to
# 3 %, so the figures are only compared at the same run length.
set supply_before [dict create tt 1.5016 ss 0.98174 ff 3.0007]
set supply_spread 0.02

if {![dict exists $supply_before $bench::corner]} { bench::fail "no supply figure for corner $bench::corner" }

# ---- Tuning window and lock bias of every band --------------------------------

# The lock bias of a band is found as the held bench finds it, from the
# tuning line through the ends and the middle of its window.
lassign [bench::window] low high bias_table
bench::cpu_step window
band_sweep $bias_script $low $high $bias_table 1 0
set starts [bench::figures [bench::python tuning starts [file join $bench::dir tuning.csv]] starts]

# A band that does not reach 4.0 GHz in its window is run at the window end
# the held bench starts it from, and kept out of the lock figures.
set locks {}
set locking {}
for {set band 0} {$band < 8} {incr band} {
    dict set locks $band [dict get $starts start_b$band]
    if {abs([dict get $starts start_ghz_b$band] - 4.0) > 1e-6} {
        bench::note "band $band does not reach 4.0 GHz in its window, run at vctrl [dict get $locks $band] V"
    } else {
        lappend locking $band
    }
}
if {[llength $locking] == 0} { bench::fail "no band reaches 4.0 GHz in its window" }
bench::note "bands locking at 4.0 GHz: $locking"
bench::cpu_step tuning_points

# ---- Offsets over the window --------------------------------------------------

set figures [bench::figures [bench::python biascheck window [file join $bench::dir dc.csv] $low $high] window]
set summary [dict create \
    window_replica_mv [dict get $figures replica_mv] \
    window_vbp_mv     [dict get $figures vbp_mv]]
bench::note [format "window %.4f to %.4f V: replica %+.2f mV from vctrl at %.4f V, vbp %+.2f mV at %.4f V" \
    $low $high [dict get $figures replica_mv] [dict get $figures replica_vctrl] \
    [dict get $figures vbp_mv] [dict get $figures vbp_vctrl]]

# ---- Levels and supply response at each lock ------------------------------------

proc band_alters {band} {
    set lines {}
    foreach {bit level} [band_levels $band] {
        lappend lines "alter @v$bit\[dc\] = [expr {$level eq "0" ? 0 : $bench::vdd}]"
    }
    return $lines
}

set points {}
dict for {band vctrl} $locks {
    lappend points {*}[band_alters $band]
    lappend points "alter @vctrl\[dc\] = [format %.5f [expr {$vctrl - $bench::vdd}]]"
    lappend points op
    lappend points "let vctrl_b$band = v(vctrl)" "let replica_b$band = v(xbias.replica) - v(vctrl)"
    lappend points "let vbp_b$band = v(vbp) - v(vctrl)" "let vbn_b$band = v(vbn)" "let vbp_level_b$band = v(vbp)"
    lappend points "print vctrl_b$band replica_b$band vbp_b$band vbn_b$band vbp_level_b$band"
    lappend points "ac lin 1 $ripple $ripple"
    lappend points "let vbn_re_b$band = real(v(vbn))" "let vbn_im_b$band = imag(v(vbn))"
    lappend points "let vbp_re_b$band = real(v(vbp))" "let vbp_im_b$band = imag(v(vbp))"
    lappend points "print vbn_re_b$band vbn_im_b$band vbp_re_b$band vbp_im_b$band"
}
set deck [bench::fill bias_supply [dict create \
    header  $bench::header \
    netlist $bench::netlist \
    ring    [bench::path spice ring.sp] \
    pumps   [bench::path spice pump_filter.sp] \
    points  [join $points \n]]]
set levels {}
foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [bench::ngspice bias_supply $deck]] {
    if {![string is double -strict $value]} { bench::fail "bias_supply: $name = $value" }
    dict set levels $name $value
}
dict for {band vctrl} $locks {
    foreach name {vctrl replica vbp vbn vbp_level vbn_re vbn_im vbp_re vbp_im} {
        if {![dict exists $levels ${name}_b$band]} { bench::fail "bias_supply: no ${name}_b$band" }
    }
    if {abs([dict get $levels vctrl_b$band] - $vctrl) > 1e-5} { bench::fail "bias_supply: band $band vctrl off its lock" }
    bench::note [format "band %d lock vctrl %.4f V: replica %+.2f mV, vbp %+.2f mV from vctrl, vbn %.4f V;\
        at 25 MHz vbn/vdd %.4f%+.4fj, vbp/vdd %.4f%+.4fj" $band $vctrl \
        [expr {1e3 * [dict get $levels replica_b$band]}] [expr {1e3 * [dict get $levels vbp_b$band]}] \
        [dict get $levels vbn_b$band] [dict get $levels vbn_re_b$band] [dict get $levels vbn_im_b$band] \
        [dict get $levels vbp_re_b$band] [dict get $levels vbp_im_b$band]]
}
bench::cpu_step supply_ac

# ---- Bias loop margin -------------------------------------------------------------

# The amplifier's output devices are split off vbn in a copy of the cell, so
# the loop can be broken between them and every gate on vbn.
proc broken_cell {} {
    set text [bench::read_text [bench::path spice replica_bias.sp]]
    set out {}
    set split 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lrange $words 1 end] ne {replica_bias vctrl vbn vbp pd vdd vss}} {
                bench::fail "replica_bias.sp: ports '[lrange $words 1 end]' are not the expected ones"
            }
            set line ".subckt replica_bias_broken vctrl vbn vbn_drive vbp pd vdd vss"
        } elseif {$first eq ".ends"} {
            set line ".ends replica_bias_broken"
        } elseif {[string match n* $first] && [llength $words] > 5} {
            foreach index {1 3} {
                if {[lindex $words $index] eq "vbn"} {
                    lset words $index vbn_drive
                    incr split
                }
            }
            set line [join $words " "]
        }
        lappend out $line
    }
    if {$split == 0} { bench::fail "replica_bias.sp: no device drives vbn" }
    set path [file join $bench::dir replica_bias_broken.sp]
    bench::write_text $path "* replica_bias with vbn split, written by bench/bias.tcl\n[join $out \n]\n"
    return $path
}

set loop_points $locks
dict set loop_points low  $low
dict set loop_points high $high
set points {}
dict for {point vctrl} $loop_points {
    lappend points {*}[band_alters [dict get {0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 low 7 high 0} $point]]
    lappend points "alter @vctrl\[dc\] = $vctrl"
    foreach {run voltage current saves} {voltage 1 0 {real(v(vbn)) imag(v(vbn)) real(v(vbn_drive)) imag(v(vbn_drive))}
                                         current 0 1 {real(i(vinject)) imag(i(vinject))}} {
        lappend points "alter @vinject\[acmag\] = $voltage" "alter @iinject\[acmag\] = $current"
        lappend points "ac dec 20 1e3 1e11"
        lappend points "wrdata [file join $bench::dir loop_${point}_$run.txt] $saves"
    }
}
set deck [bench::fill bias_loop [dict create \
    header  $bench::header \
    netlist $bench::netlist \
    ring    [bench::path spice ring.sp] \
    pumps   [bench::path spice pump_filter.sp] \
    broken  [broken_cell] \
    points  [join $points \n]]]
bench::ngspice bias_loop $deck
set margins {}
set unity {}
dict for {point vctrl} $loop_points {
    set found [bench::figures [bench::python biascheck margin [file join $bench::dir loop_${point}_voltage.txt] \
        [file join $bench::dir loop_${point}_current.txt]] "margin $point"]
    dict set margins $point [dict get $found margin_deg]
    dict set unity $point [dict get $found unity_mhz]
    set where [expr {[string is integer $point] ? "band $point lock" : "window $point"}]
    bench::note [format "bias loop at %s, vctrl %.4f V: gain %.1f at 1 kHz, unity %.0f MHz, margin %.1f degrees" \
        $where $vctrl [dict get $found low_gain] [dict get $found unity_mhz] [dict get $found margin_deg]]
}
bench::cpu_step loop_gain

# ---- Ring partial derivatives and ripple check ---------------------------------------

proc partial_deck {band} {
    global common levels partial_step partial_stop
    set step [cycle_step 4.4]
    set copies ""
    set start {}
    set supplies {}
    set saves {}
    set waves {}
    set along [dict create supply [dict create vdd 1.0 vbn [dict get $levels vbn_re_b$band] vbp [dict get $levels vbp_re_b$band]] \
        vbn [dict create vdd 0.0 vbn 1.0 vbp 0.0] vbp [dict create vdd 0.0 vbn 0.0 vbp 1.0]]
    foreach name {supply vbn vbp} {
        foreach side {low high} sign {-1 1} {
            set copy ${name}_$side
            set values [dict create vdd $bench::vdd vbn [dict get $levels vbn_b$band] vbp [dict get $levels vbp_level_b$band]]
            dict for {node share} [dict get $along $name] {
                dict set values $node [expr {[dict get $values $node] + $sign * $share * $partial_step}]
            }
            foreach node {vdd vbn vbp} {
                append copies [format "%-12s %-12s 0  %.5f\n" V${node}_$copy ${node}_$copy [dict get $values $node]]
            }
            set ring_nodes [lmap node {p0 n0 p1 n1 p2 n2 p3 n3 clk fb} { string cat $node _$copy }]
            set phase_nodes [lmap node {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} { string cat $node _$copy }]
            append copies "Xcore_$copy $ring_nodes vbn_$copy vbp_$copy band0 band1 band2 vdd_$copy\n"
            append copies "+ $phase_nodes ring_loaded_core\n\n"
            set start [dict merge $start [bench::clamp_levels _$copy]]
            lappend supplies vdd_$copy
            set wave [file join $bench::dir partial_b${band}_$copy.txt]
            lappend saves "wrdata $wave v(p0_$copy) v(n0_$copy)"
            lappend waves $copy=$wave
        }
    }
    set deck [bench::fill bias_ring [dict merge $common [band_levels $band] [dict create \
        copies     [string trimright $copies \n] \
        ic         [bench::ic $start $supplies] \
        stop       $partial_stop \
        step       $step \
        stop_lines [bench::stop_lines] \
        saves      [join $saves \n]]]]
    return [list $deck $step $waves]
}

set calls {}
set partial_waves {}
for {set band 0} {$band < 8} {incr band} {
    lassign [partial_deck $band] deck step waves
    dict set partial_waves $band $waves
    lappend calls partial_b$band [list batch_run partial_b$band $deck $step $partial_stop]
}

# The transient check rides 5 mV at 25 MHz on vdd at tt, in one band, and
# reads one whole ripple period once the bias has followed the onset.
set ripple_wave [file join $bench::dir ripple_b$ripple_band.txt]
set ripple_start [expr {$ripple_onset + $ripple_settle}]
set ripple_stop [expr {$ripple_start + 1.0 / $ripple}]
if {$bench::corner eq "tt"} {
    set vctrl [dict get $locks $ripple_band]
    set nodes [dict merge [bench::bias_at $bias_table $vctrl] [bench::rail_levels] [bench::clamp_levels]]
    set step [cycle_step 4.4]
    set deck [bench::fill bias_ripple [dict merge $common [band_levels $ripple_band] [dict create \
        pumps      [bench::path spice pump_filter.sp] \
        amplitude  $amplitude \
        ripple     $ripple \
        onset      $ripple_onset \
        offset     [format %.5f [expr {$vctrl - $bench::vdd}]] \
        clamps     [bench::clamp_lines] \
        ic         [bench::ic $nodes] \
        release    [join [bench::clamp_release $release] \n] \
        stop       [format %.4g $ripple_stop] \
        step       $step \
        stop_lines [bench::stop_lines] \
        wave       $ripple_wave]]]
    lappend calls ripple_b$ripple_band [list batch_run ripple_b$ripple_band $deck $step $ripple_stop]
}
set results [run_calls $bias_script $calls]
set ripple_cpu 0.0
foreach {tag call} $calls {
    bench::note "$tag: [format %.1f [dict get $results $tag cpu_s]] s CPU"
    if {[string match ripple_* $tag]} { set ripple_cpu [dict get $results $tag cpu_s] }
}

set supply {}
set response {}
dict for {band vctrl} $locks {
    set slopes [bench::figures [bench::python biascheck partials $partial_step {*}[dict get $partial_waves $band]] \
        "partials $band"]
    set found [bench::figures [bench::python biascheck supply [dict get $slopes dsupply_ghz_per_v] \
        [dict get $slopes dvbn_ghz_per_v] [dict get $slopes dvbp_ghz_per_v] \
        [dict get $levels vbn_re_b$band] [dict get $levels vbn_im_b$band] \
        [dict get $levels vbp_re_b$band] [dict get $levels vbp_im_b$band] [dict get $slopes ring_ghz]] "supply $band"]
    dict set supply $band [dict get $found supply_mhz_per_mv]
    dict set response $band $found
    bench::note [format "band %d at %.4f GHz: df/dvdd %.3f, df/dvbn %.3f, df/dvbp %.3f GHz/V, in phase with vdd %.3f GHz/V;\
        supply response %.4f MHz/mV (%.1f ppm/mV)" $band [dict get $slopes ring_ghz] \
        [dict get $found dvdd_ghz_per_v] [dict get $slopes dvbn_ghz_per_v] [dict get $slopes dvbp_ghz_per_v] \
        [dict get $slopes dsupply_ghz_per_v] \
        [dict get $found supply_mhz_per_mv] [dict get $found supply_ppm_per_mv]]
}

# The ripple transient ran among the partial runs, so its own CPU is taken out.
set now [bench::cpu_seconds]
bench::note [format "cpu: ring_partials %.1f s" [expr {$now - $bench::cpu_mark - $ripple_cpu}]]
if {$bench::corner eq "tt"} { bench::note [format "cpu: ripple_run %.1f s" $ripple_cpu] }
set bench::cpu_mark $now

if {$bench::corner eq "tt"} {
    set found [bench::figures [bench::python biascheck ripple $ripple_wave $ripple $amplitude \
        $ripple_start $ripple_stop] ripple]
    set estimate [dict get $supply $ripple_band]
    set transient [dict get $found ripple_mhz_per_mv]
    bench::note [format "ripple check, band %d: transient %.4f MHz/mV at %.4f GHz, estimate %.4f MHz/mV (%+.1f %%)" \
        $ripple_band $transient [dict get $found ripple_ring_ghz] $estimate [expr {100 * ($estimate / $transient - 1)}]]
    dict set summary ripple_mhz_per_mv $transient
    dict set summary ripple_estimate_mhz_per_mv $estimate
    bench::cpu_step ripple_check
}

# ---- Figures -------------------------------------------------------------------------

proc worst_of {values {step worst}} {
    set pairs [lmap {name value} $values { string cat $name = $value }]
    return [bench::figures [bench::python biascheck $step {*}$pairs] $step]
}

set offsets [dict create replica {} vbp {}]
set locking_supply {}
foreach band $locking {
    foreach name {replica vbp} {
        dict set offsets $name $band [expr {1e3 * [dict get $levels ${name}_b$band]}]
    }
    dict set locking_supply $band [dict get $supply $band]
}
set replica [worst_of [dict get $offsets replica]]
set vbp [worst_of [dict get $offsets vbp]]
set margin [worst_of $margins least]
set response_worst [worst_of $locking_supply]
set band [dict get $response_worst at]
dict set summary lock_replica_mv   [dict get $replica worst]
dict set summary lock_vbp_mv       [dict get $vbp worst]
dict set summary margin_deg        [dict get $margin least]
dict set summary unity_mhz         [dict get $unity [dict get $margin at]]
dict set summary supply_mhz_per_mv [dict get $response_worst worst]
dict set summary supply_ppm_per_mv [dict get $response $band supply_ppm_per_mv]
bench::note "least margin at [dict get $margin at], worst supply response in band $band"

set failed {}
# The window is where the replica stays within 10 mV of vctrl, so its ends are
# held to that and the lock points to 5 mV.
foreach {name limit} [list window_replica_mv $window_limit window_vbp_mv $window_limit \
        lock_replica_mv $offset_limit lock_vbp_mv $offset_limit] {
    if {abs([dict get $summary $name]) > 1e3 * $limit} { lappend failed "$name beyond [expr {1e3 * $limit}] mV" }
}
if {[dict get $summary margin_deg] < $margin_limit} { lappend failed "margin_deg below $margin_limit degrees" }
if {[dict exists $summary ripple_mhz_per_mv] && abs([dict get $summary ripple_estimate_mhz_per_mv] \
        / [dict get $summary ripple_mhz_per_mv] - 1) > $ripple_agree} {
    lappend failed "supply estimate off the transient check by more than [expr {100 * $ripple_agree}] %"
}
set limit [format %.4g [expr {[dict get $supply_before $bench::corner] * (1 + $supply_spread)}]]
if {[dict get $summary supply_mhz_per_mv] > $limit} { lappend failed "supply_mhz_per_mv above $limit" }

set total [bench::cpu_seconds]
bench::note "cpu: total $total s"
dict set summary cpu_s $total
set text ""
dict for {name value} $summary { append text "$name = $value\n" }
bench::write_text [file join $bench::dir bias_figures.txt] $text
bench::write_text [file join $bench::dir bias_table.md] \
    [bench::python biascheck table $bench::corner=[file join $bench::dir bias_figures.txt]]
bench::report $summary
foreach reason $failed { bench::note "check missed: $reason" }
if {[llength $failed] > 0} { bench::fail "[llength $failed] bias checks missed" }
