# ----------------------------------------------------------------------------
# retune.tcl  loaded ring retuned to 250 ps over mismatch seeds
# ----------------------------------------------------------------------------

# The sourcing bench sets sigma, sources, instance (the deck's instance of
# its circuit), ring_path (the ring below it), circuit_top, deck_name and
# supplies (the supply nodes of a uic start).

# ---- Settings ----------------------------------------------------------------

# band search points, run on by point_more while their last two cycles
# differ by more than 1 %
set point_run     1.5e-9
set point_more    0.5e-9
set point_tries   3
set search_step   0.010

# step of band search points started from uic, 125 steps a cycle at 4 GHz
set point_step    2p

# 200 steps a cycle, and 1 ps after a stall
set run_step      1.25p
set retry_step    1p

# Every seed is retuned to 250 ps as the loop would retune it. Its first
# vctrl is the one at which its vbn matches that of the ring without
# mismatch at the lock point. After the release of the start clamps, and
# after each move of vctrl, the first 0.2 ns are skipped and the period the
# ring settles to is estimated from the next three cycles. More than 0.5 ps
# away from 250 ps, vctrl moves by the band's gain, and from the second move
# on by the seed's own. The spacing is taken over the cycles of the last 1 ns
# once every one of them lies within 1 ps of 250 ps.
set settle_skip   0.2e-9
set first_check   0.75e-9
set move_check    0.75e-9
set check_every   0.25e-9
set window        1e-9
set retune_steps  6
set run_limit     9e-9

# Start clamps: 100 Ohm on the ring nodes in an eight-phase pattern and on
# the floating band bank nodes, moved at clamp_release and opened
# preset_time later. The units' share of each ring node's swing at its
# floating node (float_share) was read from a run at ss. A move of vctrl
# presets vbn and vbp through 100 Ohm for preset_time. Where the operating
# point fails, a uic start holds the clamps for uic_hold, and on by
# hold_more, at most hold_tries times, while vbn or vbp moves by more than
# hold_settle in that time.
set clamp_release 20e-12
set preset_time   50e-12
set uic_hold      2e-9
set hold_more     0.5e-9
set hold_tries    4
set hold_settle   0.5e-3
set hold_extra    [expr {$hold_tries * $hold_more}]
set clamp_ohms    100
set open_ohms     1e12
set float_share   0.98

# The replica output sits within 10 mV of vctrl without mismatch. With it,
# the amplifier's input offset (15 mV on each 4-fin device, 10.6 mV sigma for
# the pair) moves it, so a seed is held to about six sigma.
set replica_limit   0.010
set replica_seeds   0.060

# Runs start from an operating point until one of the ring without mismatch
# fails, as at tt and ff, and from uic after that.
set use_point 1

set vdd $bench::vdd

# ---- Procedures ----------------------------------------------------------------

proc band_levels {band} {
    set levels {}
    foreach bit {0 1 2} { dict set levels band$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}] }
    return $levels
}

# Subcircuit file of one seed; returns the name of its top copy.
proc circuit {seed} {
    global sources sigma circuit_top
    set out [file join $bench::dir circuit_$seed.spice]
    set table [file join $bench::dir devices_$seed.csv]
    set result [bench::figures [bench::python spacing mismatch $out $table $circuit_top $seed $sigma \
        {*}$sources] mismatch_$seed]
    return [list $out [dict get $result top] [dict get $result devices]]
}

# ---- Clamp start ---------------------------------------------------------------

# Ring node levels of the start clamps, an eight-phase pattern.
proc clamp_levels {} {
    set high $::vdd
    set low [expr {$::vdd - 0.3}]
    return [dict create p0 $high n0 $low p1 $high n1 $low p2 $low n2 $high p3 $low n3 $high]
}

# Band bank nodes below the open switches of a band, by ring node. Each one
# floats on its unit capacitor, and a run that starts it at its leakage level
# leaves the p and n sides of a stage unequal for nanoseconds.
proc floating_nodes {band} {
    global ring_path
    set nodes {}
    for {set stage 0} {$stage < 4} {incr stage} {
        foreach side {p n} {
            for {set bit 0} {$bit < 3} {incr bit} {
                if {($band >> $bit) & 1} continue
                dict lappend nodes $side$stage $ring_path.xband$stage.b$side$bit
            }
        }
    }
    return $nodes
}

# Netlist lines of the start clamps: ring nodes and floating band bank nodes
# closed, vbn and vbp open for the presets of a move.
proc clamp_lines {band} {
    global clamp_ohms open_ohms
    set lines {}
    dict for {node level} [clamp_levels] {
        lappend lines [format "Rclamp_%s  %s  clamp_%s  %g" $node $node $node $clamp_ohms]
        lappend lines [format "Vclamp_%s  clamp_%s  0  %.5f" $node $node $level]
    }
    set count 0
    dict for {node floating} [floating_nodes $band] {
        foreach inner $floating {
            lappend lines [format "Rfloat_%d  %s  float_%s  %g" [incr count] $inner $node $clamp_ohms]
        }
        lappend lines [format "Vfloat_%s  float_%s  0  0" $node $node]
    }
    foreach node {vbn vbp} {
        lappend lines [format "Rpreset_%s  %s  preset_%s  %g" $node $node $node $open_ohms]
        lappend lines [format "Vpreset_%s  preset_%s  0  0" $node $node]
    }
    return [join $lines \n]
}

# Deck text of one session: ring from its own mode at one vctrl. An
# operating point starts from nodeset, if given, and a uic deck from the
# window sweep's bias and the clamp pattern instead of an operating point.
proc deck {circuit band vctrl stop step {kind op} {nodeset ""}} {
    global bias_table instance deck_name supplies
    lassign $circuit path top
    set ic $nodeset
    if {$kind eq "uic"} {
        set nodes {}
        dict for {node value} [bench::bias_at $bias_table $vctrl] {
            if {[string first . $node] >= 0} { set node $instance.$node }
            dict set nodes $node $value
        }
        set ic [bench::ic [dict merge $nodes [clamp_levels]] $supplies]
    }
    return [bench::fill $deck_name [dict merge [band_levels $band] [dict create \
        header     $bench::header \
        circuit    $path \
        top        $top \
        vctrl      $vctrl \
        clamp      [clamp_lines $band] \
        ic         $ic \
        stop       $stop \
        step       $step \
        uic        [expr {$kind eq "uic" ? " uic" : ""}] \
        control    ""]]]
}

# Operating point of a deck with every clamp closed: vbn, vbp, the replica and
# the ring nodes, or stall. It runs in a session of its own, because a
# transient after an operating point and a move of vctrl in one session ends
# in NaN here.
proc operating_point {tag text vctrl {limit ""}} {
    global replica_limit instance
    if {$limit eq ""} { set limit $replica_limit }
    set nodes [list vbn vbp $instance.xbias.replica {*}[dict keys [clamp_levels]]]
    set chan [bench::session_open ${tag}_op $text]
    set output [bench::session_send $chan "op\nprint [join [lmap node $nodes { string cat v( $node ) }]]"]
    bench::session_close $chan
    if {[bench::stalled $output]} { return stall }
    set point {}
    foreach node $nodes {
        if {![regexp "(?n)^v\\([string map {. \\.} $node]\\) = (\\S+)" $output -> value]
                || ![string is double -strict $value]} {
            bench::fail "$tag: no operating point (v($node))"
        }
        dict set point [lindex [split $node .] end] $value
    }
    if {abs([dict get $point replica] - $vctrl) > $limit} {
        bench::fail [format "%s: replica output %.4f V at vctrl %.4f V" $tag [dict get $point replica] $vctrl]
    }
    return $point
}

# Sends a list of commands as one.
proc send_all {chan commands} {
    return [bench::session_send $chan [join $commands \n]]
}

# Runs or resumes to time stop; returns 1 after a stall.
proc advance {chan verb stop tag} {
    send_all $chan [list "delete all" "stop when time > $stop"]
    if {[bench::stalled [bench::session_send $chan $verb]]} { return 1 }
    set reached [bench::session_time $chan]
    if {$reached < $stop * (1 - 1e-6)} { bench::fail "$tag: run stopped at $reached s of $stop s" }
    return 0
}

# Last value of each node of a session's transient, by its last name.
proc last_values {chan tag nodes} {
    set values {}
    foreach node $nodes {
        set output [bench::session_send $chan "print v($node)\[length(time) - 1\]"]
        if {![regexp {= (\S+)} $output -> value] || ![string is double -strict $value]} {
            bench::fail "$tag: no last value of v($node)"
        }
        dict set values [lindex [split $node .] end] $value
    }
    return $values
}

# Clamp start of a session at vctrl. The operating point is found with the
# ring in its pattern and the floating band bank nodes at zero, held for hold
# (a uic start holds them while the bias settles). Each floating node then
# moves to where the running ring will centre it: it follows its ring node
# through its unit capacitor (float_share of the move), so it is set that
# share of its node's distance from the mean of the ring nodes away from
# zero. With a guide (a seed's vbn_nominal, slope_vbn, slope_vbp, low, high
# and limit), vctrl moves to the seed's first guess and vbn and vbp are
# preset along the sweep's slopes. Every clamp opens preset_time later.
# Returns the release time, vctrl and vbn before the release, no_point when
# the operating point or the clamped start fails, or stall.
proc start {chan tag vctrl band hold {guide {}}} {
    global preset_time clamp_ohms open_ohms replica_limit float_share clamp_release hold_more hold_tries hold_settle \
        instance
    set limit [expr {[dict exists $guide limit] ? [dict get $guide limit] : $replica_limit}]
    if {[advance $chan run $hold $tag]} { return no_point }
    set ring [dict keys [clamp_levels]]
    set point [last_values $chan $tag [list vbn vbp $instance.xbias.replica {*}$ring]]

    # a uic start holds on while vbn or vbp still moves
    for {set try 0} {$hold > $clamp_release && $try < $hold_tries} {incr try} {
        set hold [expr {$hold + $hold_more}]
        if {[advance $chan resume $hold $tag]} { return stall }
        set before $point
        set point [last_values $chan $tag [list vbn vbp $instance.xbias.replica {*}$ring]]
        set moved [expr {max(abs([dict get $point vbn] - [dict get $before vbn]),
                             abs([dict get $point vbp] - [dict get $before vbp]))}]
        bench::note [format "%s: vbn and vbp moved by up to %.2f mV in %.1f ns of hold" $tag [expr {$moved * 1e3}] \
            [expr {$hold_more * 1e9}]]
        if {$moved <= $hold_settle} break
    }
    if {abs([dict get $point replica] - $vctrl) > $limit} {
        bench::fail [format "%s: replica output %.4f V at vctrl %.4f V" $tag [dict get $point replica] $vctrl]
    }

    set mean [expr {[tcl::mathop::+ {*}[lmap node $ring { dict get $point $node }]] / [llength $ring]}]
    set floating [floating_nodes $band]
    set commands {}
    dict for {node inner} $floating {
        lappend commands [format "alter vfloat_%s = %.6f" $node [expr {$float_share * ([dict get $point $node] - $mean)}]]
    }
    if {[dict size $guide]} {
        set guess [dict get [bench::figures [bench::python spacing guess $vctrl [dict get $point vbn] \
            [dict get $guide vbn_nominal] [dict get $guide slope_vbn] [dict get $guide low] [dict get $guide high]] \
            $tag] vctrl]
        bench::note [format "%s: vbn %.4f V against %.4f V, first vctrl %s V" $tag [dict get $point vbn] \
            [dict get $guide vbn_nominal] $guess]
        lappend commands "alter vctrl = $guess"
        foreach node {vbn vbp} slope [list [dict get $guide slope_vbn] [dict get $guide slope_vbp]] {
            set level [expr {[dict get $point $node] + $slope * ($guess - $vctrl)}]
            lappend commands "alter vpreset_$node = [format %.6f $level]" "alter rpreset_$node = $clamp_ohms"
        }
        set vctrl $guess
    }
    send_all $chan $commands
    if {[advance $chan resume [expr {$hold + $preset_time}] $tag]} { return stall }

    set commands {}
    foreach node $ring { lappend commands "alter rclamp_$node = $open_ohms" }
    set count [llength [concat {*}[dict values $floating]]]
    for {set index 1} {$index <= $count} {incr index} { lappend commands "alter rfloat_$index = $open_ohms" }
    foreach node {vbn vbp} { lappend commands "alter rpreset_$node = $open_ohms" }
    send_all $chan $commands
    return [list [bench::session_time $chan] $vctrl [dict get $point vbn]]
}

# Mean of vbn and vbp over the last cycle, before a move.
set measures 0
proc bias_means {chan tag from to} {
    global measures
    incr measures
    set means {}
    foreach node {vbn vbp} {
        set name ${node}_$measures
        set output [bench::session_send $chan "meas tran $name avg v($node) from=$from to=$to"]
        if {![regexp "(?n)^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            bench::fail "$tag: no mean of $node from $from to $to s"
        }
        dict set means $node $value
    }
    return $means
}

# Figures that a bench takes from the settled window (from, to) of a
# session before it closes; none here.
proc settled_figures {chan tag from to} {
    return {}
}

# One seed's session from its first guess: the ring is checked every
# check_every, and vctrl moves on each retune until a window settles.
# Returns stall, no_point, or the window's figures with the seed's vctrl.
proc retune {tag text wave hold stop run} {
    global settle_skip first_check move_check check_every window retune_steps outputs preset_time clamp_ohms \
        open_ohms
    foreach key {band vctrl gain low high slope_vbn slope_vbp} { set $key [dict get $run $key] }

    set chan [bench::session_open $tag $text]
    set started [start $chan $tag $vctrl $band $hold $run]
    if {$started in {stall no_point}} {
        bench::session_close $chan
        return $started
    }
    lassign $started since vctrl
    set check [expr {$since + $settle_skip + $first_check}]
    set previous {}
    set steps 0
    while {1} {
        if {$check > $stop} {
            bench::fail "$tag: not settled at 250 ps by [expr {$stop * 1e9}] ns, vctrl $vctrl V after $steps steps"
        }
        if {[advance $chan resume $check $tag]} {
            bench::session_close $chan
            return stall
        }
        set reached [bench::session_time $chan]
        bench::session_send $chan "wrdata $wave [join $outputs]"
        set state [bench::figures [bench::python spacing check $wave $since $settle_skip $reached $window \
            $vctrl $gain {*}$previous] $tag]

        switch [dict get $state state] {
            settled {
                set from [expr {max($since + $settle_skip, $reached - $window)}]
                set state [dict merge $state [settled_figures $chan $tag $from $reached]]
                bench::session_close $chan
                return [dict merge $state [dict create vctrl $vctrl steps $steps stop_ns [expr {$reached * 1e9}]]]
            }
            retune {
                incr steps
                set next [format %.6f [dict get $state vctrl]]
                if {$steps > $retune_steps} {
                    bench::fail "$tag: period still [dict get $state estimate_ps] ps after $retune_steps steps of vctrl"
                }
                if {$next < $low || $next > $high} {
                    bench::fail "$tag: vctrl $next V for [dict get $state estimate_ps] ps lies outside the window"
                }
                bench::note [format "%s: %.3f ns, period %.3f ps toward %.3f ps, vctrl %.6f to %s V (%.2f GHz/V)" \
                    $tag [expr {$reached * 1e9}] [dict get $state last_ps] [dict get $state estimate_ps] $vctrl \
                    $next [expr {[dict get $state gain] * 1e-9}]]

                # vbn and vbp preset to their levels at the new vctrl
                set means [bias_means $chan $tag [expr {$reached - [dict get $state last_ps] * 1e-12}] $reached]
                set commands [list "alter vctrl = $next"]
                foreach node {vbn vbp} slope [list $slope_vbn $slope_vbp] {
                    set level [expr {[dict get $means $node] + $slope * ($next - $vctrl)}]
                    lappend commands "alter vpreset_$node = [format %.6f $level]" "alter rpreset_$node = $clamp_ohms"
                }
                send_all $chan $commands
                if {[advance $chan resume [expr {$reached + $preset_time}] $tag]} {
                    bench::session_close $chan
                    return stall
                }
                send_all $chan [list "alter rpreset_vbn = $open_ohms" "alter rpreset_vbp = $open_ohms"]

                set previous [list $vctrl [dict get $state estimate_ps]]
                set vctrl $next
                set since [bench::session_time $chan]
                set check [expr {$since + $settle_skip + $move_check}]
            }
            wait {
                set check [expr {$reached + $check_every}]
            }
            default { bench::fail "$tag: unknown state [dict get $state state]" }
        }
    }
}

# One seed from its operating point, and again from a uic start held
# uic_hold while the bias settles when the operating point fails, at the
# retry step after a stall.
proc retune_seed {tag run} {
    global clamp_release uic_hold hold_extra run_step retry_step run_limit
    set result no_point
    if {[dict get $run use_point]} {
        set result [retune $tag [dict get $run text] [dict get $run wave] $clamp_release $run_limit $run]
        if {$result ni {stall no_point}} { return $result }
    }
    set text [dict get $run retry]
    if {$result eq "stall"} {
        bench::note "$tag: stalled at maximum step $run_step"
        if {![regsub {(?n)^(\.tran \S+ \S+ 0 )\S+ uic$} $text "\\1$retry_step uic" text]} {
            bench::fail "$tag: no .tran line to retry"
        }
    } elseif {[dict get $run use_point]} {
        bench::note "$tag: no operating point, started from uic"
    }
    set result [retune ${tag}_retry $text [dict get $run wave] $uic_hold [expr {$run_limit + $uic_hold + $hold_extra}] \
        $run]
    if {$result in {stall no_point}} { bench::fail "$tag: stalled from its uic start" }
    return $result
}

# Ring period at one band and vctrl without mismatch, from a clamp start run
# on until its last two cycles agree within 1 %.
set periods {}
proc ring_period {band vctrl} {
    global point_run point_more point_tries settle_skip run_step point_step clamp_release uic_hold hold_extra \
        nominal periods outputs use_point
    if {[dict exists $periods $band,$vctrl]} { return [dict get $periods $band,$vctrl] }
    set tag point_b${band}_[string map {. _} $vctrl]
    set wave [file join $bench::dir $tag.txt]
    set stop [expr {$point_run + $point_tries * $point_more + 1e-9}]
    set started no_point
    set step $run_step
    if {$use_point} {
        set chan [bench::session_open $tag [deck $nominal $band $vctrl $stop $step]]
        set started [start $chan $tag $vctrl $band $clamp_release]
        if {$started in {stall no_point}} {
            bench::session_close $chan
            bench::note "$tag: no operating point, every later run starts from uic"
            set use_point 0
        }
    }
    if {$started in {stall no_point}} {
        set stop [expr {$stop + $uic_hold + $hold_extra}]
        set step $point_step
        set chan [bench::session_open $tag [deck $nominal $band $vctrl $stop $step uic]]
        set started [start $chan $tag $vctrl $band $uic_hold]
        if {$started in {stall no_point}} { bench::fail "$tag: stalled from its uic start" }
    }
    set since [lindex $started 0]
    set until [expr {$since + $point_run}]
    for {set try 0} {1} {incr try} {
        if {[advance $chan resume $until $tag]} { bench::fail "$tag: stalled at maximum step $step" }
        bench::session_send $chan "wrdata $wave [join $outputs]"
        set result [bench::figures [bench::python spacing measure $wave [expr {$since + $settle_skip}]] $tag]
        if {[dict get $result last_change] <= 0.01} break
        if {$try >= $point_tries} {
            bench::fail "$tag: last two cycles still differ by [dict get $result last_change] after $point_tries extensions"
        }
        set until [expr {$until + $point_more}]
    }
    bench::session_close $chan
    set period [expr {[dict get $result period_ps] * 1e-12}]
    bench::note [format "band %d at vctrl %.4f V: %.4f GHz" $band $vctrl [expr {1e-9 / $period}]]
    dict set periods $band,$vctrl $period
    return $period
}

# vbn of the ring without mismatch at vctrl, held in its pattern: at its
# operating point, or at the end of the uic hold.
proc nominal_vbn {band vctrl} {
    global nominal run_step uic_hold hold_extra use_point
    set tag lock_b${band}_[string map {. _} $vctrl]
    if {$use_point} {
        set point [operating_point $tag [deck $nominal $band $vctrl 1e-9 $run_step] $vctrl]
        if {$point ne "stall"} { return [dict get $point vbn] }
        bench::note "$tag: no operating point, every later run starts from uic"
        set use_point 0
    }
    set chan [bench::session_open $tag [deck $nominal $band $vctrl [expr {2 * $uic_hold + $hold_extra}] $run_step uic]]
    set started [start $chan $tag $vctrl $band $uic_hold]
    if {$started in {stall no_point}} { bench::fail "$tag: stalled from its uic start" }
    bench::session_close $chan
    return [lindex $started 2]
}

# .nodeset lines of every circuit node of the ring without mismatch at vctrl,
# held in its pattern, or none without an operating point.
proc nominal_nodeset {band vctrl} {
    global nominal run_step
    set tag nodeset_b${band}_[string map {. _} $vctrl]
    set text [string map {".save " "* .save "} [deck $nominal $band $vctrl 1e-9 $run_step]]
    set chan [bench::session_open $tag $text]
    set output [bench::session_send $chan "op\nprint all"]
    bench::session_close $chan
    if {[bench::stalled $output]} {
        bench::note "$tag: no operating point, seeds start without .nodeset"
        return ""
    }
    set values {}
    foreach {-> node value} [regexp -all -inline -line {^(x[\w.]+|[pn][0-3]|vb[np]) = (\S+)$} $output] {
        if {[string is double -strict $value]} { lappend values [format "v(%s)=%.5f" $node $value] }
    }
    if {[llength $values] < 100} { bench::fail "$tag: [llength $values] node voltages" }
    set lines {}
    for {set index 0} {$index < [llength $values]} {incr index 6} {
        lappend lines ".nodeset [join [lrange $values $index [expr {$index + 5}]]]"
    }
    return [join $lines \n]
}

# ---- Lock point --------------------------------------------------------------------

# Band, vctrl, gain and bias slopes of the lock point of the ring without
# mismatch. The search runs at global level, so that its results are the
# bench's settings for the seeds.
proc lock_point {} {
    uplevel #0 {
        lassign [bench::window] low high bias_table
        bench::cpu_step window
        set middle [format %.4f [expr {0.5 * ($low + $high)}]]
        set nominal [circuit 0]
        bench::note "$circuit_top: [lindex $nominal 2] devices"

        # Bands run slower with a higher code, so the search stops at the first band
        # below 4.0 GHz at the middle of the window.
        set frequencies {}
        for {set band 0} {$band < 8} {incr band} {
            set frequency [expr {1.0 / [ring_period $band $middle]}]
            lappend frequencies $band=$frequency
            if {$frequency < 4e9} break
        }
        set band [dict get [bench::figures [bench::python tuning nearest {*}$frequencies] nearest] band]

        # A higher vctrl slows the ring, so the lock point lies toward the window
        # end on the side of the target. The curve steepens toward the window's top,
        # where a long step would leave the ring too slow to measure, so the search
        # moves in short steps until it passes 4.0 GHz.
        set f_middle [expr {1.0 / [ring_period $band $middle]}]
        set direction [expr {$f_middle > 4e9 ? 1 : -1}]
        set pairs [list $middle=$f_middle]
        set vctrl $middle
        while {1} {
            set vctrl [format %.4f [expr {$vctrl + $direction * $search_step}]]
            if {$vctrl > $high || $vctrl < $low} {
                bench::fail "band $band does not reach 4.0 GHz inside its window ($pairs)"
            }
            set frequency [expr {1.0 / [ring_period $band $vctrl]}]
            lappend pairs $vctrl=$frequency
            if {($frequency - 4e9) * ($f_middle - 4e9) <= 0} break
        }
        if {[catch {bench::python tuning crossing {*}[lrange $pairs end-1 end]} output]} {
            bench::fail "band $band: no crossing of 4.0 GHz between [lrange $pairs end-1 end]"
        }
        set lock [dict get [bench::figures $output crossing] vctrl]
        bench::note "lock point: band $band, vctrl $lock V"

        # Gain of the band at the lock point, from the two points either side of it
        lassign [split [lindex $pairs end-1] =] v_before f_before
        lassign [split [lindex $pairs end] =] v_after f_after
        set gain [expr {($f_after - $f_before) / ($v_after - $v_before)}]
        if {!($gain < 0)} { bench::fail "band $band: gain [format %.4g $gain] Hz/V does not fall with vctrl" }
        bench::note [format "band %d gain at the lock point: %.2f GHz/V" $band [expr {$gain * 1e-9}]]

        # Bias slopes of the window sweep and vbn at the lock point, for the seeds'
        # first guesses and the presets of their moves
        set below [bench::bias_at $bias_table [expr {$lock - 0.005}]]
        set above [bench::bias_at $bias_table [expr {$lock + 0.005}]]
        set slope_vbn [expr {([dict get $above vbn] - [dict get $below vbn]) / 0.01}]
        set slope_vbp [expr {([dict get $above vbp] - [dict get $below vbp]) / 0.01}]
        set vbn_nominal [nominal_vbn $band $lock]
        set nodeset [expr {$use_point ? [nominal_nodeset $band $lock] : ""}]
        bench::note [format "vbn %.4f V at the lock point, slopes %.3f (vbn) and %.3f (vbp) V/V" $vbn_nominal $slope_vbn $slope_vbp]
        bench::cpu_step lock_point
    }
}

# ---- Seeds ---------------------------------------------------------------------------

# Job specs of seeds 0 to seeds, seed 0 without mismatch.
proc seed_runs {} {
    uplevel #0 {
        set runs {}
        for {set seed 0} {$seed <= $seeds} {incr seed} {
            set circuit [expr {$seed == 0 ? $nominal : [circuit $seed]}]
            dict set runs seed_$seed [dict create \
                text        [deck $circuit $band $lock $run_limit $run_step op $nodeset] \
                retry       [deck $circuit $band $lock [expr {$run_limit + $uic_hold + $hold_extra}] $run_step uic] \
                wave        [file join $bench::dir seed_$seed.txt] \
                band        $band \
                vctrl       $lock \
                gain        $gain \
                low         $low \
                high        $high \
                vbn_nominal $vbn_nominal \
                slope_vbn   $slope_vbn \
                slope_vbp   $slope_vbp \
                limit       [expr {$seed == 0 ? $replica_limit : $replica_seeds}] \
                use_point   $use_point]
        }
    }
    return $::runs
}
