#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ring.tcl  ring oscillator tuning bands and held-pump divider check
# ----------------------------------------------------------------------------

set ring_script [file normalize [info script]]
source [file join [file dirname $ring_script] .. scripts bench.tcl]

# A job runs one transient of the bench in a child process, logging to its own file.
set job [expr {[lindex $argv 0] eq "job" ? [lindex $argv 1] : ""}]
bench::init [expr {$job eq "" ? "ring" : $job}]

# ---- Settings ----------------------------------------------------------------

set point_stop    3e-9
set point_longest 12e-9
set gain_stop     2e-9
set vbp_shift     0.010
set held_settle   2e-9
set held_quiet    2e-9
set check_every   1e-9
set held_longest  120e-9
set held_ceiling  1.5e-6

# Every transient takes the largest step that gives cycle_steps steps a ring
# cycle, no larger than largest_step. On a stall it goes on at two thirds of
# that step, then at each half of it down to smallest_step. At ff every run
# at 8 ps, every held run at 4.5 ps and some points near 4 ps stall within
# their first 0.5 ns, on the replica amplifier's node amp_d as the bias leaves
# its start state. A held run at ff stalls at 4.5 and 3.6 ps but runs at
# 3 ps, a quarter less CPU time than at half the step.
set cycle_steps   50
set largest_step  8e-12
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

# band code as the levels of band0 to band2
proc band_levels {band} {
    set levels {}
    foreach bit {0 1 2} { dict set levels band$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}] }
    return $levels
}

# ring outputs in the ring's own mode, stages a quarter period apart
proc ring_start {{prefix ""} {suffix ""}} {
    set high $bench::vdd
    set low  [expr {$high - 0.3}]
    set nodes {}
    foreach {node level} [list p0 $high n0 $low p1 $high n1 $low p2 $low n2 $high p3 $low n3 $high] {
        dict set nodes $prefix$node$suffix $level
    }
    return $nodes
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
# at the step its frequency needs, and a stall at the next smaller step.
proc held_run {tag band pulse nodes ghz} {
    global common check_every held_settle held_quiet held_longest held_ceiling speed_margin vdd
    set wave [file join $bench::dir $tag.txt]
    set step [cycle_step [expr {$speed_margin * $ghz}]]
    set steps [list $step {*}[smaller_steps $step]]
    while {[llength $steps] > 0} {
        set steps [lassign $steps step]
        set deck [bench::fill ring_held [dict merge $common [band_levels $band] [pulse_sources $pulse] [dict create \
            pumps [bench::path spice pump_filter.sp] \
            ic    [bench::ic [dict merge $nodes [ring_start]] {vdd vddl}] \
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
        bench::session_close $chan
        switch $outcome {
            done    { return $result }
            stalled { bench::note "$tag: stalled at $where at maximum step $step" }
            coarse  {
                set finer [cycle_step [expr {$speed_margin * $ring}]]
                bench::note "$tag: ring at [format %.3f $ring] GHz by [format %.1f [expr {$check * 1e9}]] ns,\
                    again at a step of $finer"
                set steps [list $finer {*}[smaller_steps $finer]]
            }
        }
    }
    bench::fail "$tag: every attempt stalled"
}

# ---- Jobs ------------------------------------------------------------------------

# One tuning point from the frequency of the band before, run again at a
# finer step while its ring runs faster than its step allows, and for twice
# as long while its frequency still drifts, up to point_longest. Near the
# window's top the ring leaves its start state slowly. A point still
# drifting at point_longest is left out of the band by the summary.
proc tune_point {tag band vctrl ic ghz} {
    global common point_stop point_longest
    set wave [file join $bench::dir $tag.txt]
    set step [cycle_step $ghz]
    set stop $point_stop
    while {1} {
        set deck [bench::fill ring_point [dict merge $common [band_levels $band] [dict create \
            vctrl      $vctrl \
            ic         $ic \
            stop       $stop \
            step       $step \
            stop_lines [bench::stop_lines] \
            wave       $wave]]]
        bench::check_stop $tag [bench::ngspice $tag $deck [smaller_steps $step]] $stop
        set point [bench::figures [bench::python tuning point $wave] $tag]
        set ghz [dict get $point ring_ghz]
        if {[too_coarse $step $ghz]} {
            bench::note "$tag: [format %.3f $ghz] GHz needs a step of [cycle_step $ghz], not $step"
            set step [cycle_step $ghz]
            continue
        }
        if {[dict get $point steady] || $stop >= $point_longest * (1 - 1e-6)} break
        set stop [expr {min(2 * $stop, $point_longest)}]
        bench::note "$tag: [format %.3f $ghz] GHz drifts [dict get $point drift_pct] % over the last\
            nanosecond, again for [format %.0f [expr {$stop * 1e9}]] ns"
    }
    if {![dict get $point steady]} {
        bench::note "$tag: still drifts [dict get $point drift_pct] % at [format %.0f [expr {$stop * 1e9}]] ns,\
            left out of its band"
    }
    return [dict create ring_ghz $ghz]
}

# One batch transient held to its stop time, retried at smaller steps on a stall.
proc batch_run {tag deck step stop} {
    bench::check_stop $tag [bench::ngspice $tag $deck [smaller_steps $step]] $stop
    return {}
}

# Runs each tag and call as a job, RING_JOBS at once, and returns tag to result.
# The common deck values go to the jobs, which must not write the kit file again.
proc run_calls {calls} {
    global common jobs ring_script
    set specs {}
    foreach {tag call} $calls { lappend specs $tag [dict create common $common call $call] }
    return [bench::run_specs $ring_script $specs $jobs]
}

# ---- Job mode --------------------------------------------------------------------

if {$job ne ""} {
    set spec [bench::read_text [file join $bench::dir $job.job]]
    set common [dict get $spec common]
    set call [dict get $spec call]
    if {[lindex $call 0] ni {tune_point batch_run held_run}} { bench::fail "$job: no job '[lindex $call 0]'" }
    set result [{*}$call]
    dict set result cpu_s [bench::cpu_seconds]
    bench::write_text [file join $bench::dir $job.result] $result
    exit 0
}

set common [dict create \
    header   $bench::header \
    netlist  $bench::netlist \
    kit      [bench::kit_include INVx3_ASAP7_75t_R] \
    ring     [bench::path spice ring.sp] \
    divider  [bench::path spice divider.sp] \
    loaded   [bench::path bench decks ring_loaded.sp]]
foreach cell {ring divider pump_filter} { bench::need [bench::path spice $cell.sp] }

# ---- Tuning window -----------------------------------------------------------

lassign [bench::window] low high bias_table
set points [bench::python tuning points $low $high]
set middle [lindex $points end]
set points [lrange $points 0 end-1]
bench::note "sweep points: $points, middle $middle"
set bias_mid [bench::bias_at $bias_table $middle]
set vbn_mid  [dict get $bias_mid vbn]
set vbp_mid  [dict get $bias_mid vbp]
bench::note "bias at the middle: vbn $vbn_mid V, vbp $vbp_mid V"

# ---- Bands across the window ---------------------------------------------------

# Each point runs long enough that frequency and swing come from its last
# nanosecond, so a ring that dies from its start state does not pass. A
# point takes its step from the same vctrl in the band before, which runs
# faster, and one that ran faster than its step allows is run again. The
# points of a band run side by side with the K_p pair of the band before.
# K_p is taken at the middle, where the ring runs well, so a shorter run serves.
set vbp_low  [format %.5f [expr {$vbp_mid - $vbp_shift}]]
set vbp_high [format %.5f [expr {$vbp_mid + $vbp_shift}]]
set table "band,kind,vctrl,vbp,file\n"
set point_ghz {}
for {set band 0} {$band <= 8} {incr band} {
    set calls {}
    if {$band > 0} {
        set before [expr {$band - 1}]
        set start [dict merge [ring_start "" _low] [ring_start "" _high]]
        set step [cycle_step [expr {$speed_margin * $middle_ghz}]]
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
            set ic [bench::ic [dict merge [bench::bias_at $bias_table $vctrl] [ring_start]] {vdd vddl}]
            lappend calls $tag [list tune_point $tag $band $vctrl $ic $ghz]
        }
    }
    set results [run_calls $calls]

    foreach {tag call} $calls {
        if {[lindex $call 0] eq "batch_run"} {
            append table "$before,vbp,$middle,$vbp_low,band${before}_vbp_low.txt\n"
            append table "$before,vbp,$middle,$vbp_high,band${before}_vbp_high.txt\n"
            continue
        }
        set vctrl [lindex $call 3]
        set ghz [dict get $results $tag ring_ghz]
        dict set point_ghz $vctrl $ghz
        if {$vctrl == $middle} { set middle_ghz $ghz }
        append table "$band,tune,$vctrl,0,$tag.txt\n"
    }
}
bench::write_text [file join $bench::dir points.csv] $table

set curves [file join $bench::dir tuning.csv]
set figures [bench::figures [bench::python tuning summary [file join $bench::dir points.csv] $vdd $curves] summary]

# ---- Bias output conductance at the lock point ------------------------------------

if {[dict exists $figures lock_vctrl_v]} {
    set deck [bench::fill ring_gmb [dict create \
        header  $bench::header \
        netlist $bench::netlist \
        ring    [bench::path spice ring.sp] \
        vctrl   [dict get $figures lock_vctrl_v]]]
    set output [bench::ngspice gmb $deck]
    if {![regexp {(?n)^gmb = (\S+)} $output -> gmb] || ![string is double -strict $gmb] || $gmb <= 0} {
        bench::fail "gmb: no conductance"
    }
    dict set figures gmb_us [format %.4g [expr {$gmb * 1e6}]]
} else {
    bench::note "no band reaches 4.0 GHz inside its window, g_mB not taken"
}

# ---- Held conditions: operating points ----------------------------------------------

# One DC deck gives every start. The ends of the pump's output range come
# from a copy with the pulse held and vctrl free, the lock bias of each band
# from a copy with the pumps idle and vctrl forced.
set starts [bench::figures [bench::python tuning starts $curves] starts]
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

# ---- Held conditions: transients ------------------------------------------------------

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
set results [run_calls $calls]

set counts {}
foreach {tag call} $calls {
    set result [dict get $results $tag]
    set count [dict get $result count]
    lappend counts $count
    bench::note [format "%s: %s from vctrl %.4f V, %s, count %d over %d divider cycles, %d of them\
        from %.1f ns, ring %.3f GHz, swing %.0f mV, vctrl %.4f V, vbp %.4f V at %.1f ns, %.1f s CPU" \
        $tag [string toupper [lindex $call 3]] [dict get $held_vctrl $tag] [dict get $result state] $count \
        [dict get $result cycles] [dict get $result steady_cycles] [dict get $result steady_ns] \
        [dict get $result ring_ghz] \
        [dict get $result swing_mv] [dict get $result vctrl_v] [dict get $result vbp_v] \
        [dict get $result end_ns] [dict get $result cpu_s]]
}
set fastest [dict get $results held_b0_up_end]

# A stopped ring or divider is a finding, not a bench failure: its count is
# 0 and the worst count is the figure.
dict set figures {*}[bench::figures [bench::python tuning worst {*}$counts] worst]
dict set figures fast_swing_mv [format %.4g [dict get $fastest swing_mv]]
dict set figures fast_ring_ghz [format %.5g [dict get $fastest ring_ghz]]

# ---- Figures ---------------------------------------------------------------------------

dict set figures ring_cpu_s [bench::cpu_seconds]
bench::report $figures
