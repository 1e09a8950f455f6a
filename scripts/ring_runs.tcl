# ----------------------------------------------------------------------------
# ring_runs.tcl  ring points and held runs of the ring and held benches
# ----------------------------------------------------------------------------

# sourced after scripts/bench.tcl and bench::init by bench/ring.tcl and bench/held.tcl

# ---- Settings ----------------------------------------------------------------

# A tuning point is clamped until release, and for up to holds more times
# hold while its replica output is not yet at its DC level, then runs
# point_first and as many extensions as it needs, at most extensions, until
# its last two cycles agree.
set release       2e-9
set hold          1e-9
set holds         6
set point_first   1e-9
set extension     0.5e-9
set extensions    8
set gain_stop     2e-9
set vbp_shift     0.010
set held_settle   2e-9
set held_quiet    2e-9
set check_every   1e-9
set held_longest  120e-9
set held_ceiling  1.5e-6

# Every transient takes the largest step that gives cycle_steps steps a ring
# cycle, no larger than largest_step, and on a stall goes on at two thirds of
# that step, then at each half of it down to smallest_step. At ff a ring at
# 4 ps stalled on the replica amplifier's node amp_d just after its release,
# and at tt a slow ring at 8 ps, while 2.5 ps ran through at both. Held runs
# start from a whole DC operating point with no release and keep 8 ps.
set cycle_steps   50
set largest_step  2.5e-12
set held_largest  8e-12
set smallest_step 1e-12
set vdd           $bench::vdd

# A held UP ring speeds up through the one-shot's kick and as vctrl slews,
# and a K_p ring runs 10 mV of vbp faster than the middle point, so their
# steps are taken for a tenth above the frequency they start from.
set speed_margin  1.1

# From the end of the pump's range the replica amplifier is saturated and the
# bias is the same in every band, so only the band's load differs there. Band
# 0 gives the fastest ring, the divider's limit, and band 7 the slowest, so
# those two bracket the bands between.
set end_bands     {0 7}

# Transients run side by side, RING_JOBS at once; 1 runs them one after another.
set jobs 3
if {[info exists ::env(RING_JOBS)] && $::env(RING_JOBS) ne ""} { set jobs $::env(RING_JOBS) }
if {![string is integer -strict $jobs] || $jobs < 1} { bench::fail "RING_JOBS '$jobs' is not a count of jobs" }

# ---- Steps and bands -------------------------------------------------------------

# band code as the levels of band0 to band2
proc band_levels {band} {
    set levels {}
    foreach bit {0 1 2} { dict set levels band$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}] }
    return $levels
}

# largest step in whole tenths of a picosecond for cycle_steps a cycle at ghz
proc cycle_step {ghz {largest ""}} {
    global cycle_steps largest_step smallest_step
    set step [expr {$largest eq "" ? $largest_step : $largest}]
    if {$ghz > 0} { set step [expr {min($step, 1e-9 / ($ghz * $cycle_steps))}] }
    set tenths [expr {max(int(floor($step * 1e13 + 1e-6)), int(round($smallest_step * 1e13)))}]
    return [format %gp [expr {$tenths / 10.0}]]
}

# steps to retry a stalled transient with, two thirds of it and then halves
proc smaller_steps {step} {
    global smallest_step
    set steps {}
    set value [bench::spice_value $step]
    set third [expr {round($value * 2 / 3 * 1e13) / 10.0}]
    if {$third * 1e-12 > $smallest_step * (1 + 1e-6) && $third * 1e-12 > $value / 2 * (1 + 1e-6)} {
        lappend steps [format %gp $third]
    }
    while {$value > $smallest_step * (1 + 1e-6)} {
        set value [expr {max($value / 2, $smallest_step)}]
        lappend steps [format %gp [expr {round($value * 1e13) / 10.0}]]
    }
    return $steps
}

# true if a step is coarser than cycle_steps a cycle at ghz
proc too_coarse {step ghz} {
    return [expr {[bench::spice_value $step] > [bench::spice_value [cycle_step $ghz 1]] * (1 + 1e-6)}]
}

# ---- Tuning points -----------------------------------------------------------------

# One tuning point, clamped until release and then run on until its last two
# cycles agree within 1 % in period and swing. A point whose replica lay more
# than 10 mV from vctrl at the release, or whose cycles never agree, is not
# steady and is left out of its band by the summary. A ring faster than its
# step allows runs again at the step it needs.
proc tune_point {tag band vctrl ic expected ghz} {
    global common release hold holds point_first extension extensions
    set wave [file join $bench::dir $tag.txt]
    set step [cycle_step $ghz]
    set steps [list $step {*}[smaller_steps $step]]
    while {[llength $steps] > 0} {
        set steps [lassign $steps step]
        set first [expr {$ghz > 0 ? max($point_first, 3e-9 / $ghz) : $point_first}]
        set more  [expr {$ghz > 0 ? max($extension, 2e-9 / $ghz) : $extension}]
        set ceiling [expr {$release + $holds * $hold + $first + ($extensions + 1) * $more}]
        set deck [bench::fill ring_point [dict merge $common [band_levels $band] [dict create \
            vctrl  $vctrl \
            clamps [bench::clamp_lines] \
            ic     $ic \
            stop   [format %.4g $ceiling] \
            step   $step]]]
        set chan [bench::session_open $tag $deck]
        set offset [bench::clamp_start $chan $release "v(xbias.replica) - v(vctrl)" $expected $hold $holds]
        set point stalled
        if {$offset ne "stalled"} {
            set point [bench::clamp_settle $chan $wave "wrdata $wave v(p0) v(n0)" \
                [expr {[bench::session_time $chan] + $first}] $more $extensions]
        }
        bench::session_close $chan
        if {$point eq "stalled"} {
            bench::note "$tag: stalled at maximum step $step"
            continue
        }
        set read [dict get $point ring_ghz]
        if {[too_coarse $step $read]} {
            bench::note "$tag: [format %.3f $read] GHz needs a step of [cycle_step $read], not $step"
            set ghz $read
            set step [cycle_step $ghz]
            set steps [list $step {*}[smaller_steps $step]]
            continue
        }
        set placed [expr {abs($offset - $expected) <= $bench::replica_settle && abs($expected) <= $bench::replica_limit}]
        set steady [expr {$placed && [dict get $point agree]}]
        bench::note [format "%s: %.4f GHz, swing %.1f mV, last two cycles %+.2f %% in period and %+.2f %% in swing\
            after %d extensions at %.2f ns, replica %+.2f mV from vctrl at the release (%+.2f mV at DC)" \
            $tag $read [dict get $point swing_mv] [dict get $point period_pct] [dict get $point swing_pct] \
            [dict get $point extensions] [dict get $point end_ns] [expr {$offset * 1e3}] [expr {$expected * 1e3}]]
        if {!$placed} { bench::note "$tag: replica not at its DC level at the release, left out of its band" }
        if {![dict get $point agree]} { bench::note "$tag: last two cycles still differ, left out of its band" }
        return [dict create ring_ghz $read steady $steady]
    }
    bench::fail "$tag: every attempt stalled"
}

# One batch transient held to its stop time, retried at smaller steps on a stall.
proc batch_run {tag deck step stop} {
    bench::check_stop $tag [bench::ngspice $tag $deck [smaller_steps $step]] $stop
    return {}
}

# Runs each tag and call as a job, RING_JOBS at once, and returns tag to result.
# The common deck values go to the jobs, which must not write the kit file again.
proc run_calls {script calls} {
    global common jobs
    set specs {}
    foreach {tag call} $calls { lappend specs $tag [dict create common $common call $call] }
    return [bench::run_specs $script $specs $jobs]
}

# Runs the call of job tag from its spec, writes its result and ends.
proc run_job {tag} {
    global common
    set spec [bench::read_text [file join $bench::dir $tag.job]]
    set common [dict get $spec common]
    set call [dict get $spec call]
    if {[lindex $call 0] ni {tune_point batch_run held_run}} { bench::fail "$tag: no job '[lindex $call 0]'" }
    set result [{*}$call]
    dict set result cpu_s [bench::cpu_seconds]
    bench::write_text [file join $bench::dir $tag.result] $result
    exit 0
}

# Deck values every job shares.
proc common_values {} {
    foreach cell {ring divider pump_filter} { bench::need [bench::path spice $cell.sp] }
    return [dict create \
        header   $bench::header \
        netlist  $bench::netlist \
        kit      [bench::kit_include INVx3_ASAP7_75t_R] \
        ring     [bench::path spice ring.sp] \
        divider  [bench::path spice divider.sp] \
        loaded   [bench::path bench decks ring_loaded.sp]]
}

# ---- Bands across the window -------------------------------------------------------

# Runs the tuning points of every band, both ends of its window, with middle
# set the middle too, and with pairs set the K_p pair of each band. A point
# takes its step from the same vctrl in the band before, which runs faster.
# Writes points.csv and tuning.csv and returns the summary's figures.
proc band_sweep {script low high bias_table middle pairs} {
    global common speed_margin gain_stop vbp_shift vdd
    lassign [bench::python tuning points $low $high] first centre last
    set points [expr {$middle ? [list $first $centre $last] : [list $first $last]}]
    bench::note "sweep points: $points"
    set bias_mid [bench::bias_at $bias_table $centre]
    set vbn_mid  [dict get $bias_mid vbn]
    set vbp_mid  [dict get $bias_mid vbp]
    set vbp_low  [format %.5f [expr {$vbp_mid - $vbp_shift}]]
    set vbp_high [format %.5f [expr {$vbp_mid + $vbp_shift}]]

    set table "band,kind,vctrl,vbp,file,steady\n"
    set point_ghz {}
    for {set band 0} {$band <= ($pairs ? 8 : 7)} {incr band} {
        set calls {}
        if {$pairs && $band > 0} {
            set before [expr {$band - 1}]
            set start [dict merge [bench::clamp_levels _low] [bench::clamp_levels _high]]
            set step [cycle_step [expr {$speed_margin * [dict get $point_ghz $centre]}]]
            set deck [bench::fill ring_kp [dict merge $common [band_levels $before] [dict create \
                vbn        $vbn_mid \
                vbp_low    $vbp_low \
                vbp_high   $vbp_high \
                ic         [bench::ic $start {vdd vddl}] \
                stop       $gain_stop \
                step       $step \
                stop_lines [bench::stop_lines] \
                wave_low   [file join $bench::dir band${before}_vbp_low.txt] \
                wave_high  [file join $bench::dir band${before}_vbp_high.txt]]]]
            lappend calls band${before}_vbp [list batch_run band${before}_vbp $deck $step $gain_stop]
        }
        if {$band < 8} {
            foreach vctrl $points {
                set tag band${band}_[string map {. _} $vctrl]
                set ghz [expr {[dict exists $point_ghz $vctrl] ? [dict get $point_ghz $vctrl] : 0}]
                set bias [bench::bias_at $bias_table $vctrl]
                set expected [expr {[dict get $bias xbias.replica] - $vctrl}]
                set nodes [dict merge $bias [bench::rail_levels] [bench::clamp_levels]]
                lappend calls $tag [list tune_point $tag $band $vctrl [bench::ic $nodes {vdd vddl}] $expected $ghz]
            }
        }
        set results [run_calls $script $calls]

        foreach {tag call} $calls {
            if {[lindex $call 0] eq "batch_run"} {
                append table "$before,vbp,$centre,$vbp_low,band${before}_vbp_low.txt,1\n"
                append table "$before,vbp,$centre,$vbp_high,band${before}_vbp_high.txt,1\n"
                continue
            }
            set vctrl [lindex $call 3]
            set result [dict get $results $tag]
            if {[dict get $result ring_ghz] > 0} { dict set point_ghz $vctrl [dict get $result ring_ghz] }
            append table "$band,tune,$vctrl,0,$tag.txt,[dict get $result steady]\n"
        }
    }
    bench::write_text [file join $bench::dir points.csv] $table
    set curves [file join $bench::dir tuning.csv]
    return [bench::figures [bench::python tuning summary [file join $bench::dir points.csv] $vdd $curves] summary]
}

# ---- Held runs ------------------------------------------------------------------------

# Every condition runs alone in a staged session. Four copies in one deck
# cost a quarter more CPU time a simulated nanosecond than single runs at tt,
# and the slowest copy would set the length of all.
set asserted [dict create \
    on  "pwl(0 0 100p 0 120p {vdd})" \
    off "pwl(0 {vdd} 100p {vdd} 120p 0)"]
proc pulse_sources {pulse} {
    global asserted
    set on  [dict get $asserted on]
    set off [dict get $asserted off]
    if {$pulse eq "up"} { return [dict create up $on upb $off dn 0 dnb "{vdd}"] }
    return [dict create up 0 upb "{vdd}" dn $on dnb $off]
}

# The divider is counted from its start-up on, through the one-shot's kick,
# and a run stops once a whole divider cycle has been counted from the time
# the kick has passed and vbp follows vctrl again, or once its ring has
# stopped. Every cycle of the divider passes through all of its states, so a
# second steady cycle repeats the first. Between checks it jumps to the
# earliest time that cycle could be complete. The quiet time that reads a
# ring as stopped and the run's limit follow the ring's own period, since a
# ring held at the top of the pump's range at ss cold runs near 0.1 GHz. A
# run from the end of the pump's range starts at the largest step, its
# frequency unknown. A ring found faster than its step allows starts again
# at the step its frequency needs, and a stall at the next smaller step. A
# counted run whose swing still falls by more than 1 % over its last cycle
# is a dying ring and counts 0.
proc held_run {tag band pulse nodes ghz} {
    global common check_every held_settle held_quiet held_longest held_ceiling speed_margin vdd held_largest
    set wave [file join $bench::dir $tag.txt]
    set ring_wave [file join $bench::dir ${tag}_ring.txt]
    set step [cycle_step [expr {$speed_margin * $ghz}] $held_largest]
    set steps [list $step {*}[smaller_steps $step]]
    while {[llength $steps] > 0} {
        set steps [lassign $steps step]
        set deck [bench::fill ring_held [dict merge $common [band_levels $band] [pulse_sources $pulse] [dict create \
            pumps [bench::path spice pump_filter.sp] \
            ic    [bench::ic [dict merge $nodes [bench::clamp_levels]] {vdd vddl}] \
            stop  [expr {$held_ceiling + $check_every}] \
            step  $step]]]
        set chan [bench::session_open $tag $deck]
        set check [expr {$held_settle + $check_every}]
        set verb run
        set outcome done
        while {1} {
            bench::session_send $chan "stop when time > $check"
            if {[bench::stalled [bench::session_send $chan $verb]]} {
                set outcome stalled
                set last [bench::session_send $chan "print time\[length(time) - 1\]"]
                set where [expr {[regexp {= ([-+0-9.eE]+)} $last -> reached] ? "[format %.3f [expr {$reached * 1e9}]] ns" : "an unknown time"}]
                break
            }
            set verb resume
            set reached [bench::session_time $chan]
            if {$reached < $check * (1 - 1e-6)} { bench::fail "$tag: run stopped at $reached s of $check s" }
            bench::session_send $chan "wrdata $wave v(clk) v(fb) v(p0) v(n0) v(vctrl) v(vbp)"
            set result [bench::figures [bench::python tuning held $wave $vdd $held_settle $held_quiet $held_longest] $tag]
            set ring [dict get $result ring_ghz]
            if {[too_coarse $step $ring]} {
                set outcome coarse
                break
            }
            set limit [expr {min([dict get $result limit_ns] * 1e-9, $held_ceiling)}]
            if {[dict get $result state] ne "running" || $check >= $limit * (1 - 1e-6)} break
            set next [expr {max($check + $check_every, [dict get $result ready_ns] * 1e-9)}]
            set check [expr {min($next, $limit)}]
            bench::session_send $chan "delete all"
        }
        if {$outcome eq "done"} { bench::session_send $chan "wrdata $ring_wave v(p0) v(n0)" }
        bench::session_close $chan
        switch $outcome {
            done {
                set cycles [bench::figures [bench::python tuning cycles $ring_wave] $tag]
                dict set result swing_pct [dict get $cycles swing_pct]
                if {[dict get $result state] eq "counted" && [dict get $cycles swing_pct] < -1.0} {
                    bench::note "$tag: swing still falls [dict get $cycles swing_pct] % over the last cycle"
                    dict set result state falling
                    dict set result count 0
                }
                return $result
            }
            stalled { bench::note "$tag: stalled at $where at maximum step $step" }
            coarse  {
                set finer [cycle_step [expr {$speed_margin * $ring}] $held_largest]
                bench::note "$tag: ring at [format %.3f $ring] GHz by [format %.1f [expr {$check * 1e9}]] ns,\
                    again at a step of $finer"
                set steps [list $finer {*}[smaller_steps $finer]]
            }
        }
    }
    bench::fail "$tag: every attempt stalled"
}

