# ----------------------------------------------------------------------------
# blocks.tcl  block measurements behind the loop model's parameters
# ----------------------------------------------------------------------------

if {[info procs ::bench::init] eq ""} {
    source [file join [file dirname [file normalize [info script]]] bench.tcl]
}

namespace eval blocks {
    # ---- ring runs
    variable release   10e-12     ;# s, clamps opened
    variable steady    2          ;# whole cycles after the release that must agree
    variable runs_on   6          ;# extensions of a run not yet steady
    variable limit     40         ;# periods a clamped run may last
    variable margin    1.2        ;# on the period expected from the band before
    variable guess     0.33e-9    ;# s, period expected where nothing is known yet
    variable step      2p         ;# maximum time step of the ring runs
    variable retry_steps {1.3p 1p} ;# steps of a ring run again after a stall
    variable uic_hold  3e-9       ;# s, clamps held after a uic start
    variable offset    0.010      ;# V, each side of the point in the gain pairs

    # ---- start-up ring, from a uic start
    # The scaled ring's load gates hold vbp up for up to 0.9 ns after a uic
    # start, so the cycles are counted from 2 ns on.
    variable settle    2.0e-9     ;# s, skipped before the cycles are counted
    variable least     1          ;# whole cycles a point needs
    variable shortest  0.8e-9     ;# s

    # ---- dc
    variable dc_step   0.005      ;# V
    variable probe     1e-6       ;# A, drawn from and pushed into vbp

    # ---- detector
    variable period    1.5e-9     ;# s, input period of the detector run
    variable delay     0.5e-9     ;# s, first input edge
    variable pfd_step  1p

    # ---- one-shot
    variable kick_at   0.5e-9     ;# s, UP request rises
    variable kick_held 2e-9       ;# s, each request, over three times the longest pulse seen
    variable kick_step 2p

    # ---- start-up
    variable startup_step  0.5n
    variable startup_least 40e-9  ;# s
    variable startup_taus  8      ;# tap time constants the run covers

    variable target 4.0e9
}

# ---- Helpers -------------------------------------------------------------------

# Logs the CPU seconds since the last mark as "cpu: STEP N s".
proc blocks::lap {step} {
    variable mark
    set now [bench::cpu_seconds]
    if {![info exists mark]} { set mark 0.0 }
    bench::note "cpu: $step [format %.1f [expr {$now - $mark}]] s"
    set mark $now
}

# Band code as the three band source levels.
proc blocks::band_levels {band} {
    set levels {}
    foreach bit {0 1 2} { dict set levels band$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}] }
    return $levels
}

# Ring nodes of one copy (suffix) in the ring's own mode, stages a quarter period apart.
proc blocks::ring_start {{suffix ""}} {
    set vdd $bench::vdd
    set low [expr {$vdd - 0.3}]
    set nodes {}
    foreach {node level} [list p0 $vdd n0 $low p1 $vdd n1 $low p2 $low n2 $vdd p3 $low n3 $vdd] {
        dict set nodes $node$suffix $level
    }
    return $nodes
}

# ---- Clamp start -------------------------------------------------------------------

# Netlist lines that clamp ring copies (pattern maps each node to hi, lo or
# sw) and the commands that open the clamps. The loaded ring with its bias has no
# operating point that converges, and a uic start kicks vbp and vbn by tens of
# millivolts. Held through 100 Ohm at a full-swing eight-phase pattern, the
# ring and its bias have one, and the clamps are opened (1 TOhm) at the
# release time in the same session. The stop breakpoint is deleted before the
# run resumes, or the resumed run would end at once. Returns a dict of
# clamp (netlist), open (commands) and run (the batch commands up to resume).
proc blocks::clamp {pattern} {
    variable release
    set netlist "Vclamp_hi clamp_hi 0 {vdd}\nVclamp_lo clamp_lo 0 {vdd-0.3}\nVclamp_sw clamp_sw 0 0.3\n"
    set open {}
    dict for {node level} $pattern {
        set name rclamp_[string map {. _} $node]
        append netlist "$name $node clamp_$level 100\n"
        lappend open "alter $name = 1e12"
    }
    lappend open "delete all"
    set run [join [concat [list "stop when time > $release" run] $open resume] \n]
    return [dict create clamp [string trimright $netlist] open $open run $run]
}

# Ring nodes of one copy (suffix) at the clamp pattern, stages a quarter period apart.
proc blocks::ring_pattern {{suffix ""}} {
    set pattern {}
    foreach {node level} {p0 hi n0 lo p1 hi n1 lo p2 lo n2 hi p3 lo n3 hi} {
        dict set pattern $node$suffix $level
    }
    return $pattern
}

# Switch nodes of the band bank's units that are off in band, in the ring
# instance named, clamped one pattern swing (sw) above vss where their ring
# node is clamped high. Those nodes float. Left at the operating point with
# their ring node high, they start a swing below the level that the running
# ring pumps them to and drift for tens of nanoseconds, which read band 0's
# K_p 3 % high at tt.
proc blocks::load_pattern {instance band} {
    set pattern {}
    dict for {node level} [ring_pattern] {
        if {$level ne "hi"} continue
        set side [string index $node 0]
        set stage [string index $node 1]
        foreach bit {0 1 2} {
            if {!(($band >> $bit) & 1)} { dict set pattern $instance.xring.xband$stage.b$side$bit sw }
        }
    }
    return $pattern
}

# .nodeset line of a dict of node voltages, supplies at vdd.
proc blocks::nodeset {nodes} {
    return [regsub {^\.ic} [bench::ic $nodes] .nodeset]
}

# Bias nodes of the replica, renamed for one copy (xbias becomes xbias_SUFFIX).
proc blocks::bias_nodes {bias {suffix ""}} {
    set nodes {}
    dict for {node value} $bias {
        if {$suffix ne ""} {
            set node [regsub {^xbias\.} $node "xbias$suffix."]
            if {$node in {vbn vbp}} { set node $node$suffix }
        }
        dict set nodes $node $value
    }
    return $nodes
}

# Stop time of a clamped run holding its steady cycles at the period expected.
proc blocks::steady_stop {period {cycles 0}} {
    variable release
    variable steady
    variable margin
    if {$cycles == 0} { set cycles [expr {$steady + 1}] }
    return [expr {1e-12 * ceil(($release + $cycles * $margin * $period) / 1e-12)}]
}

# Fails unless each replica output (node to vctrl) of the initial transient
# solution in a log lies within 10 mV of its vctrl.
proc blocks::check_replicas {tag output replicas} {
    dict for {node vctrl} $replicas {
        if {![regexp -nocase "(?n)^\\s*[string map {. \\.} $node]\\s+(\\S+)\\s*$" $output -> level]
                || ![string is double -strict $level]} {
            bench::fail "$tag: no operating point of $node"
        }
        if {abs($level - $vctrl) > 0.010} {
            bench::fail "$tag: operating point of $node at $level V, over 10 mV from vctrl $vctrl V"
        }
    }
}

# Runs each clamped {tag deck saves waves period replicas pattern} in a
# session: the replica outputs of the operating point are checked, the
# clamps opened, and the run goes on to steady_stop and then by two periods
# with margin at a time, at most runs_on times, until every wave holds its
# steady cycles agreeing within 1 %. saves are the wrdata commands that
# write the waves. Returns {cycles frequency swing} of each wave.
proc blocks::steady_runs {runs} {
    variable retry_steps
    variable uic_hold
    set found {}
    foreach run $runs {
        lassign $run tag deck
        set result [steady_run $run]

        # An operating point that fails ends the run before the release.
        # The run then starts from the same node voltages with uic, the
        # clamps held while the bias settles.
        if {$result eq "stalled"} {
            bench::note "$tag: no operating point or a stall before the release, started again from uic with\
                the clamps held [format %.3g [expr {$uic_hold * 1e9}]] ns"
            if {![regsub {(?n)^\.nodeset} $deck .ic deck]
                    || ![regexp {(?n)^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $deck line tstep stop start step]} {
                bench::fail "$tag: no .nodeset or .tran line to start from uic"
            }
            set stop [format %.4g [expr {[bench::spice_value $stop] + $uic_hold}]]
            set deck [string map [list $line ".tran $tstep $stop $start $step uic"] $deck]
            lset run 1 $deck
            set result [steady_run $run $uic_hold]
        }

        set steps $retry_steps
        while {$result eq "stalled"} {
            if {[llength $steps] == 0} { bench::fail "$tag: stalled at every step" }
            set steps [lassign $steps step]
            bench::note "$tag: stalled, run again at a maximum step of $step"
            if {![regsub {(?n)^(\.tran\s+\S+\s+\S+\s+\S+\s+)\S+} $deck "\\1$step" deck]} {
                bench::fail "$tag: no .tran line to change the step of"
            }
            lset run 1 $deck
            set result [steady_run $run [expr {[string match "* uic*" $deck] ? $uic_hold : 0}]]
        }
        set found [dict merge $found $result]
    }
    return $found
}

# One clamped run of steady_runs; returns "stalled" on a stall.
proc blocks::steady_run {run {hold 0}} {
    variable release
    variable runs_on
    variable margin
    set found {}
    lassign $run tag deck saves waves period replicas pattern
    set chan [bench::session_open $tag $deck]
    set opened [expr {$release + $hold}]
    foreach _ once {
        bench::session_send $chan "stop when time > $opened"
        if {[bench::stalled [bench::session_send $chan run]]} { set found stalled; break }

        # replica outputs at the operating point, or at the release after a uic start
        set levels {}
        bench::session_send $chan "let last = length(time) - 1"
        dict for {node vctrl} $replicas {
            set index [expr {$hold > 0 ? "last" : 0}]
            set output [bench::session_send $chan "print v($node)\[$index\]"]
            if {![regexp {= (\S+)} $output -> level]} { bench::fail "$tag: no operating point of $node" }
            append levels "$node $level\n"
        }
        check_replicas $tag $levels $replicas
        foreach line [dict get [clamp $pattern] open] { bench::session_send $chan $line }

        set check [expr {[steady_stop $period] + $hold}]
        for {set extension 0} {1} {incr extension} {
            bench::session_send $chan "stop when time > $check"
            if {[bench::stalled [bench::session_send $chan resume]]} { set found stalled; break }
            set reached [bench::session_time $chan]
            if {$reached < $check * (1 - 1e-6)} { bench::fail "$tag: run stopped at $reached s of $check s" }
            bench::session_send $chan "delete all"
            foreach save $saves { bench::session_send $chan $save }
            set unsteady {}
            foreach line [split [bench::python blocks steady $opened {*}$waves] \n] {
                if {[llength $line] != 5 || ![string is integer [lindex $line 1]]
                        || ![string is double [lindex $line 2]] || ![string is double [lindex $line 3]]
                        || [lindex $line 4] ni {0 1}} {
                    bench::fail "blocks.py steady: unread line '$line'"
                }
                lassign $line wave count frequency swing settled
                dict set found $wave [list $count $frequency $swing]
                if {!$settled} { lappend unsteady "[file tail $wave] ($count cycles, $frequency Hz, swing $swing V)" }
                if {$frequency > 0} { set period [expr {max($period, 1.0 / $frequency)}] }
            }
            foreach wave $waves {
                if {![dict exists $found $wave]} { bench::fail "blocks.py steady: no result for $wave" }
            }
            if {[llength $unsteady] == 0} break
            if {$extension == $runs_on} {
                bench::fail "$tag: not steady after $runs_on extensions: [join $unsteady {, }]"
            }
            set check [expr {1e-12 * ceil(($reached + 2 * $margin * $period) / 1e-12)}]
            bench::note "$tag: [join $unsteady {, }] not steady at [format %.4g $reached] s, run on to [format %.4g $check] s"
        }
    }
    bench::session_close $chan
    return $found
}

# Placeholders shared by the ring decks.
proc blocks::ring_values {band stop} {
    variable step
    return [dict merge [dict create \
        header     $bench::header \
        netlist    $bench::netlist \
        ring       [bench::path spice ring.sp] \
        near       [bench::path bench decks blocks_ring.sp] \
        stop       [format %.4g $stop] \
        step       $step \
        stop_lines [bench::stop_lines]] [band_levels $band]]
}

# Stop time for a point whose period is expected near period.
proc blocks::stop_for {period} {
    variable settle
    variable least
    variable margin
    variable shortest
    set stop [expr {max($shortest, $settle + ($least + 1) * $margin * $period)}]
    return [expr {1e-12 * ceil($stop / 1e-12)}]
}

# Cycles, frequency and swing of each wave, from blocks.py point.
proc blocks::points {waves} {
    variable settle
    set result {}
    foreach line [split [bench::python blocks point $settle {*}$waves] \n] {
        if {[llength $line] != 4 || ![string is integer [lindex $line 1]]
                || ![string is double [lindex $line 2]] || ![string is double [lindex $line 3]]} {
            bench::fail "blocks.py point: unread line '$line'"
        }
        dict set result [lindex $line 0] [lrange $line 1 3]
    }
    foreach wave $waves {
        if {![dict exists $result $wave]} { bench::fail "blocks.py point: no result for $wave" }
    }
    return $result
}

# Runs each {tag deck waves stop} and repeats once at twice the length a run
# whose waves hold too few cycles; returns {cycles frequency swing} of each wave.
proc blocks::ring_runs {runs} {
    variable least
    set found {}
    foreach run $runs {
        lassign $run tag deck waves stop
        bench::check_stop $tag [bench::ngspice $tag $deck] $stop
        set found [dict merge $found [points $waves]]
        set short 0
        foreach wave $waves {
            if {[lindex [dict get $found $wave] 0] < $least} { set short 1 }
        }
        if {!$short} continue
        set longer [expr {1e-12 * ceil(2 * $stop / 1e-12)}]
        bench::note "$tag: fewer than $least cycles after the settling time, repeated to $longer s"
        set deck [regsub {(?n)^(\.tran \S+ )\S+} $deck "\\1[format %.4g $longer]"]
        bench::check_stop $tag [bench::ngspice $tag $deck] $longer
        set found [dict merge $found [points $waves]]
    }
    return $found
}

# ---- DC figures -------------------------------------------------------------------

# DC sweep of vctrl from start to stop in a deck holding the ring, its bias
# and pump_filter, with the deck's own placeholders in values; returns the
# path of its wave.
proc blocks::sweep {deck_name start stop values} {
    variable dc_step
    set wave [file join $bench::dir $deck_name.txt]
    set deck [bench::fill $deck_name [dict merge [dict create \
        header  $bench::header \
        netlist $bench::netlist \
        ring    [bench::path spice ring.sp] \
        pumps   [bench::path spice pump_filter.sp] \
        start   $start \
        stop    $stop \
        step    $dc_step \
        wave    $wave] $values]]
    bench::ngspice $deck_name $deck
    return $wave
}

# Pump currents and g_mB from low to high; returns the path of blocks_pumps.csv.
proc blocks::pumps {low high} {
    variable probe
    set wave [sweep blocks_dc $low $high [dict create \
        pump_i [bench::pump_fins pump_i] \
        pump_p [bench::pump_fins pump_p] \
        probe  $probe]]
    set table [file join $bench::dir blocks_pumps.csv]
    bench::figures [bench::python blocks pumps $wave $probe $table] "blocks.py pumps"
    return $table
}

# Ends of the pump's output range, where UP held and DN held stop driving
# vctrl; returns {low high}.
proc blocks::range {} {
    set wave [sweep blocks_range 0 $bench::vdd [dict create pump_i [bench::pump_fins pump_i]]]
    set found [bench::figures [bench::python blocks range $wave] "blocks.py range"]
    bench::note "pump range: vctrl [dict get $found vctrl_min_v] to [dict get $found vctrl_max_v] V"
    return [list [dict get $found vctrl_min_v] [dict get $found vctrl_max_v]]
}

# Preset voltage and tap resistance with hold high; returns {preset_v tap_ohm}.
proc blocks::preset {} {
    set wave [sweep blocks_preset 0.1 [format %.4f [expr {$bench::vdd - 0.05}]] {}]
    set found [bench::figures [bench::python blocks preset $wave] "blocks.py preset"]
    return [list [dict get $found preset_v] [dict get $found tap_ohm]]
}

# Capacitance on vctrl and vbp and g_mB by AC at one vctrl; returns a dict.
proc blocks::node {vctrl} {
    set ctrl [file join $bench::dir blocks_ac_ctrl.txt]
    set vbp [file join $bench::dir blocks_ac_vbp.txt]
    set deck [bench::fill blocks_node [dict create \
        header    $bench::header \
        netlist   $bench::netlist \
        ring      [bench::path spice ring.sp] \
        pumps     [bench::path spice pump_filter.sp] \
        vctrl     $vctrl \
        wave_ctrl $ctrl \
        wave_vbp  $vbp]]
    bench::ngspice blocks_node $deck
    return [bench::figures [bench::python blocks node $ctrl $vbp] "blocks.py node"]
}

# ---- Detector and one-shot ----------------------------------------------------------

# Transient of a deck holding pump_filter with vctrl, vbp and vbn forced at
# the bias point given and the deck's own placeholders in values; returns
# the figures that blocks.py step reads from its wave.
proc blocks::forced_run {deck_name step vctrl bias stop time_step values} {
    set wave [file join $bench::dir $deck_name.txt]
    set deck [bench::fill $deck_name [dict merge [dict create \
        header     $bench::header \
        netlist    $bench::netlist \
        pumps      [bench::path spice pump_filter.sp] \
        vctrl      $vctrl \
        vbp        [format %.5f [dict get $bias vbp]] \
        vbn        [format %.5f [dict get $bias vbn]] \
        stop       $stop \
        step       $time_step \
        stop_lines [bench::stop_lines] \
        wave       $wave] $values]]
    bench::check_stop $deck_name [bench::ngspice $deck_name $deck] $stop
    return [bench::figures [bench::python blocks $step $wave $bench::vdd] "blocks.py $step"]
}

# Reset pulse and input-to-request delays with the pumps at the bias point given.
proc blocks::detector {vctrl bias} {
    variable period
    variable delay
    variable pfd_step
    return [forced_run blocks_pfd detector $vctrl $bias [expr {$delay + $period + 0.6e-9}] $pfd_step \
        [dict create delay $delay high [expr {$period / 2 - 20e-12}] period $period]]
}

# Pulse of the proportional pump's one-shots on a held UP and then a held DN,
# with the bias at the point given; returns the figures as a dict.
proc blocks::kick {vctrl bias} {
    variable kick_at
    variable kick_held
    variable kick_step
    set dn_at [expr {$kick_at + $kick_held + 1e-9}]
    return [forced_run blocks_kick kick $vctrl $bias [expr {$dn_at + $kick_held + 0.5e-9}] $kick_step \
        [dict create up_at $kick_at dn_at $dn_at held $kick_held]]
}

# ---- Ring gains ------------------------------------------------------------------

# Clamped tuning run of one band at vctrl on the replica bias, for steady_runs.
proc blocks::point_run {band vctrl table period} {
    variable limit
    set tag blocks_b${band}_[string map {. _} $vctrl]
    set wave [file join $bench::dir $tag.txt]
    set nodes [dict merge [ring_start] [bias_nodes [bench::bias_at $table $vctrl]]]
    set pattern [dict merge [ring_pattern] [load_pattern xnear $band]]
    set deck [bench::fill blocks_clamped [dict merge [dict remove [ring_values $band [steady_stop $period $limit]] stop_lines] \
        [dict create clamp [dict get [clamp $pattern] clamp] vctrl $vctrl nodeset [nodeset $nodes]]]]
    return [list $tag $deck [list "wrdata $wave v(p0) v(n0)"] [list $wave] $period \
        [dict create xbias.replica $vctrl] $pattern]
}

# K_v and K_p pairs of one band around vctrl, the ring expected near
# frequency; returns {kv kp waves}, waves being the K_v pair's.
proc blocks::gains {band vctrl table frequency} {
    variable offset
    set low [format %.5f [expr {$vctrl - $offset}]]
    set high [format %.5f [expr {$vctrl + $offset}]]
    set bias [bench::bias_at $table $vctrl]
    set vbp [dict get $bias vbp]
    set vbp_low [format %.5f [expr {$vbp - $offset}]]
    set vbp_high [format %.5f [expr {$vbp + $offset}]]

    set tag blocks_gains_b$band
    set waves {}
    foreach name {kv_low kv_high kp_low kp_high} { lappend waves [file join $bench::dir ${tag}_$name.txt] }
    # the slow copy runs about a tenth below frequency
    set period [expr {1.1 / $frequency}]
    set nodes [dict merge [ring_start _low] [ring_start _high] [ring_start _kpl] [ring_start _kph] \
        [bias_nodes [bench::bias_at $table $low] _low] [bias_nodes [bench::bias_at $table $high] _high]]
    set pattern [dict merge [ring_pattern _low] [ring_pattern _high] [ring_pattern _kpl] [ring_pattern _kph]]
    foreach copy {low high kpl kph} { set pattern [dict merge $pattern [load_pattern xnear_$copy $band]] }
    set deck [bench::fill blocks_gains [dict merge [dict remove [ring_values $band [steady_stop $period $blocks::limit]] stop_lines] \
        [dict create clamp [dict get [clamp $pattern] clamp] \
        vctrl_low $low vctrl_high $high vbn [format %.5f [dict get $bias vbn]] \
        vbp_low $vbp_low vbp_high $vbp_high nodeset [nodeset $nodes]]]]
    set saves {}
    foreach wave $waves copy {low high kpl kph} { lappend saves "wrdata $wave v(p0_$copy) v(n0_$copy)" }
    steady_runs [list [list $tag $deck $saves $waves $period \
        [dict create xbias_low.replica $low xbias_high.replica $high] $pattern]]
    set found [bench::figures [bench::python blocks gains $blocks::release \
        {*}[lrange $waves 0 1] [expr {$high - $low}] {*}[lrange $waves 2 3] [expr {$vbp_high - $vbp_low}]] \
        "blocks.py gains"]
    set kv [dict get $found kv_hz_per_v]
    set kp [dict get $found kp_hz_per_v]
    bench::note "band $band at vctrl $vctrl: K_v [format %.3f [expr {$kv / 1e9}]] GHz/V,\
        K_p [format %.3f [expr {$kp / 1e9}]] GHz/V"
    return [list $kv $kp [list $low [lindex $waves 0] $high [lindex $waves 1]]]
}

# Tuning curve and gains of every band: runs at both ends of the window, then
# the gain pairs where the band meets 4.0 GHz. That point is first guessed
# on the line between the ends, moved by the curvature the band before
# showed. Writes blocks_points.csv, blocks_curves.csv and blocks_gains.csv
# and returns {curves gains}.
proc blocks::curves {bands low high table} {
    variable guess
    variable target
    set points "band,vctrl,wave\n"
    set gains "band,vctrl,kv_hz_per_v,kp_hz_per_v\n"
    set points_path [file join $bench::dir blocks_points.csv]
    set curves_path [file join $bench::dir blocks_curves.csv]
    set period [dict create $low $guess $high $guess]
    set bend 0.0
    foreach band $bands {
        set runs {}
        foreach vctrl [list $low $high] { lappend runs [point_run $band $vctrl $table [dict get $period $vctrl]] }
        set found [steady_runs $runs]
        set ends {}
        foreach run $runs vctrl [list $low $high] {
            set wave [lindex $run 3 0]
            lassign [dict get $found $wave] cycles frequency swing
            bench::note "band $band vctrl $vctrl: $cycles cycles, [format %.4f [expr {$frequency / 1e9}]] GHz, swing $swing V"
            if {$frequency > 0} { dict set period $vctrl [expr {1.0 / $frequency}] }
            lappend ends $frequency
            append points "$band,$vctrl,[file tail $wave]\n"
        }

        # guess of the 4.0 GHz point, or the end nearest 4.0 GHz, inside the window
        lassign $ends f_low f_high
        if {$f_low <= 0 || $f_high <= 0} { bench::fail "band $band: the ring does not run at an end of the window" }
        set crosses [expr {($f_low - $target) * ($f_high - $target) <= 0 && $f_low != $f_high}]
        if {$crosses} {
            set line [expr {$low + ($target - $f_low) * ($high - $low) / ($f_high - $f_low)}]
            set at [expr {$line + $bend}]
            set expected $target
        } else {
            set at [expr {abs($f_low - $target) < abs($f_high - $target) ? $low : $high}]
            set expected [expr {abs($f_low - $target) < abs($f_high - $target) ? $f_low : $f_high}]
        }
        set margin [expr {$blocks::offset + 0.001}]
        set at [format %.5f [expr {min($high - $margin, max($low + $margin, $at))}]]

        lassign [gains $band $at $table $expected] kv kp pair
        foreach {vctrl wave} $pair { append points "$band,$vctrl,[file tail $wave]\n" }
        append gains "$band,$at,$kv,$kp\n"

        # the curvature this band shows, for the next band's guess
        bench::write_text $points_path $points
        set found [bench::figures [bench::python blocks bands $blocks::release $points_path $curves_path] \
            "blocks.py bands"]
        if {![dict exists $found point_b${band}_v]} { bench::fail "blocks.py bands: no point for band $band" }
        if {$crosses} { set bend [expr {[dict get $found point_b${band}_v] - $line}] }
    }
    set gains_path [file join $bench::dir blocks_gains.csv]
    bench::write_text $gains_path $gains
    return [list $curves_path $gains_path]
}

# ---- Start-up ---------------------------------------------------------------------

# Bias start-up from every node at zero with C1, then a ring run in band
# from the bias state reached; returns the start-up time.
proc blocks::startup {band c1 tap} {
    variable startup_step
    variable startup_least
    variable startup_taus
    variable guess
    set wave [file join $bench::dir blocks_startup.txt]
    set stop [expr {max($startup_least, $startup_taus * $tap * $c1)}]
    set stop [expr {1e-9 * ceil($stop / 1e-9)}]
    set deck [bench::fill blocks_startup [dict create \
        header     $bench::header \
        netlist    $bench::netlist \
        pumps      [bench::path spice pump_filter.sp] \
        stop       [format %.4g $stop] \
        step       $startup_step \
        stop_lines [bench::stop_lines] \
        wave       $wave]]
    bench::check_stop blocks_startup [bench::ngspice blocks_startup $deck] $stop
    set found [bench::figures [bench::python blocks startup $wave 0] "blocks.py startup"]
    set when [dict get $found startup_s]
    bench::note "bias start-up: vbn and vbp within 5 % of their final values after [format %.4g $when] s,\
        vctrl [format %.4f [dict get $found at_vctrl]] V then"

    # The ring starts from its own mode, as noise would start it.
    set bias {}
    foreach {node name} {vbn vbn vbp vbp xbias.replica replica xbias.amp_d amp_d xbias.amp_s amp_s
                         xbias.rep_s rep_s xbias.buf_s buf_s} {
        dict set bias $node [dict get $found at_$name]
    }
    set vctrl [format %.5f [dict get $found at_vctrl]]
    set tag blocks_startup_ring
    set run [file join $bench::dir $tag.txt]
    set ring_stop [stop_for $guess]
    set deck [bench::fill blocks_point [dict merge [ring_values $band $ring_stop] [dict create \
        vctrl $vctrl ic [bench::ic [dict merge [ring_start] $bias]] wave $run]]]
    set point [dict get [ring_runs [list [list $tag $deck [list $run] $ring_stop]]] $run]
    lassign $point cycles frequency swing
    if {$frequency <= 0 || $swing < 0.150} {
        bench::fail "the ring does not run from the bias reached at [format %.4g $when] s\
            ($cycles cycles, swing $swing V)"
    }
    bench::note "ring in band $band from that bias: [format %.4f [expr {$frequency / 1e9}]] GHz, swing $swing V"
    return $when
}

# ---- Parameters -------------------------------------------------------------------

# Run and commit that a parameter set names.
proc blocks::origin {} {
    set commit "no commit"
    if {![catch {exec git -C $bench::root rev-parse --short HEAD} hash]} {
        set commit "commit $hash"
        if {![catch {exec git -C $bench::root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
            append commit " with local changes"
        }
    }
    set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -timezone UTC]
    return "$commit, $when"
}

# Writes the parameter set to path from the figures dict and the tables; returns
# its summary. The lock band is the search's choice unless one is given.
proc blocks::params {path generated_by figures curves gains pumps {lock ""}} {
    set text ""
    dict for {name value} $figures { append text "$name = $value\n" }
    set scalars [file join $bench::dir blocks_figures.txt]
    bench::write_text $scalars $text
    return [bench::figures [bench::python blocks params $path $bench::corner $generated_by \
        $scalars $curves $gains $pumps {*}$lock] "blocks.py params"]
}

# Pump range, C1, C2, detector, one-shot and, unless startup is 0, start-up at vctrl;
# the start-up ring runs in band. Returns the figures as a dict.
proc blocks::scalars {vctrl table band tap {startup 1}} {
    set figures {}
    lassign [range] minimum maximum
    dict set figures vctrl_min_v $minimum
    dict set figures vctrl_max_v $maximum
    lap pump_range

    set node [node $vctrl]
    dict set figures c1_f [dict get $node c1_f]
    dict set figures c2_f [dict get $node c2_f]
    bench::note "node at $vctrl V: C1 [dict get $node c1_f] F, C2 [dict get $node c2_f] F,\
        g_mB by AC [dict get $node gmb_ac_s] S"
    lap filter

    set pfd [detector $vctrl [bench::bias_at $table $vctrl]]
    dict set figures detector_delay_s [dict get $pfd ref_to_up_s]
    dict set figures reset_pulse_s [dict get $pfd reset_pulse_s]
    bench::note "detector: reset pulse [dict get $pfd reset_pulse_s] s, ref to up [dict get $pfd ref_to_up_s] s,\
        fb to dn [dict get $pfd fb_to_dn_s] s"
    lap detector

    set shot [kick $vctrl [bench::bias_at $table $vctrl]]
    dict set figures kick_limit_s [dict get $shot kick_limit_s]
    bench::note "one-shot: pulse [dict get $shot kick_up_s] s on UP, [dict get $shot kick_dn_s] s on DN,\
        [dict get $shot kick_up_delay_s] and [dict get $shot kick_dn_delay_s] s after the request"
    lap one_shot

    if {$startup} {
        dict set figures startup_s [startup $band [dict get $node c1_f] $tap]
        lap startup
    } else {
        bench::note "bias start-up not run: only the plant of the control logic reads it"
    }
    return $figures
}

# Block figures at one band and vctrl for a loop comparison: K_v and K_p by
# pairs 10 mV either side, g_mB, pump currents, detector delay, one-shot
# pulse, C1, C2, preset and start-up. Writes the parameter set, holding that band alone, to
# path, and returns its figures as a dict. Options: -startup 0 leaves out the
# bias start-up run, and -window {low high table} reuses a window sweep.
proc blocks::at_point {band vctrl path args} {
    variable target
    variable mark [bench::cpu_seconds]
    set options [dict merge {-startup 1 -window {}} $args]
    if {[dict size $options] != 2} { bench::fail "blocks::at_point: unknown option in '$args'" }
    set window [dict get $options -window]
    if {$window eq ""} { set window [bench::window] }
    lassign $window low high table
    if {$vctrl < $low || $vctrl > $high} { bench::fail "vctrl $vctrl V lies outside the window $low to $high V" }
    set pumps [pumps $low $high]
    lassign [preset] preset tap

    lassign [gains $band $vctrl $table $target] kv kp pair
    lap gains
    set points_path [file join $bench::dir blocks_points.csv]
    set text "band,vctrl,wave\n"
    foreach {point wave} $pair { append text "$band,$point,[file tail $wave]\n" }
    bench::write_text $points_path $text
    set curves [file join $bench::dir blocks_curves.csv]
    bench::figures [bench::python blocks bands $blocks::release $points_path $curves] "blocks.py bands"
    set gains [file join $bench::dir blocks_gains.csv]
    bench::write_text $gains "band,vctrl,kv_hz_per_v,kp_hz_per_v\n$band,$vctrl,$kv,$kp\n"

    set figures [dict merge [dict create window_low_v $low window_high_v $high preset_v $preset tap_ohm $tap] \
        [scalars $vctrl $table $band $tap [dict get $options -startup]]]
    set generated "scripts/blocks.tcl blocks::at_point, band $band at $vctrl V, corner $bench::corner, [origin]"
    return [dict merge $figures [params $path $generated $figures $curves $gains $pumps $band]]
}
