# ----------------------------------------------------------------------------
# bench.tcl  shared procedures of the command benches
# ----------------------------------------------------------------------------

# sourced once, since a second source would clear the bench's settings
if {[info exists ::bench::root]} { return }

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # set by bench::init
    variable name    ""
    variable header  ""
    variable netlist ""
    variable dir     ""
    variable vdd     ""
    variable corner  ""
    variable rfac    ""
    variable cfac    ""
    variable wire    ""
    variable log     ""

    # Log lines that void a run. A stall is kept apart because a transient
    # may be retried at a smaller step.
    variable stall    {Timestep too small|simulation\(s\) aborted}
    variable problems {{measure.*failed} {no such vector} {unknown subckt} {Error:}}

    # Columns of the window sweep in the order of dc.csv, and the node each
    # one starts in a transient ("-" marks a current).
    variable window_columns {vctrl replica i_up i_down vbn vbp amp_d amp_s rep_s buf_s}
    variable window_nodes   {vctrl xbias.replica - - vbn vbp xbias.amp_d xbias.amp_s xbias.rep_s xbias.buf_s}

    # open pipe-mode sessions: channel to name, log, last mark
    variable sessions {}

    # jobs of bench::run_jobs: channel to output so far, and finished channels
    variable job_output   {}
    variable job_finished {}
}

source [file join $bench::root scripts kit.tcl]

# ---- Environment and log -----------------------------------------------------

# Checks the signoff variables, opens DIR/NAME_bench.log and records the corner.
proc bench::init {bench_name} {
    variable name $bench_name
    foreach key {header netlist dir vdd corner rfac cfac wire} {
        set variable SIGNOFF_[string toupper $key]
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            puts stderr "$name bench: $variable is not set"
            exit 1
        }
        variable $key $::env($variable)
    }
    variable header  [file normalize $header]
    variable netlist [file normalize $netlist]
    variable dir     [file normalize $dir]
    variable log
    file mkdir $dir
    set log [open [file join $dir ${name}_bench.log] w]
    need $header $netlist
    note "$name bench, corner $corner, vdd $vdd, rfac $rfac, cfac $cfac, wire $wire"
    note "header  $header"
    note "netlist $netlist"
}

# Writes one line to the bench log.
proc bench::note {text} {
    variable log
    if {$log ne ""} {
        puts $log $text
        flush $log
    }
}

# Logs the reason, prints it on stderr and ends the bench with exit code 1.
proc bench::fail {text} {
    variable name
    note "FAILED: $text"
    puts stderr "$name bench: $text"
    exit 1
}

# Fails unless every path is a readable file.
proc bench::need {args} {
    foreach path $args {
        if {![file readable $path] || ![file isfile $path]} { fail "cannot read $path" }
    }
}

# Whole text of a file.
proc bench::read_text {path} {
    need $path
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Writes text to a file as it stands.
proc bench::write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Path of a file in the project.
proc bench::path {args} {
    variable root
    return [file join $root {*}$args]
}

# ---- Deck templates ------------------------------------------------------------

# Text of bench/decks/TEMPLATE.sp with each {{key}} filled; a stray key or gap fails.
proc bench::fill {template values} {
    set text [read_text [path bench decks $template.sp]]
    set mapping {}
    dict for {key value} $values {
        if {[string first "{{$key}}" $text] < 0} { fail "$template.sp has no placeholder {{$key}}" }
        lappend mapping "{{$key}}" $value
    }
    set text [string map $mapping $text]
    if {[regexp {\{\{(\w+)\}\}} $text -> left]} { fail "$template.sp: {{$left}} is not filled" }
    return $text
}

# .ic line of a dict of node voltages, with each supply node listed at vdd.
proc bench::ic {nodes {supplies {vdd}}} {
    variable vdd
    # A run with uic starts every node left out at zero, supplies too, so a
    # capacitor returned to vdd would start a whole supply away from its node.
    foreach supply $supplies { dict set nodes $supply $vdd }
    set text ".ic"
    dict for {node value} $nodes { append text " v($node)=[format %.5f $value]" }
    return $text
}

# Control lines that echo the last time point of the transient as stop_TAG.
proc bench::stop_lines {{tag run}} {
    return "let tend_$tag = time\[length(time) - 1\]\necho \"stop_$tag = \$&tend_$tag\""
}

# Value of a SPICE number with a scale suffix.
proc bench::spice_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|t|g|k|m|u|n|p|f)?[a-z]*$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "not a SPICE number: $text"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# ---- Simulation ------------------------------------------------------------------

# Log of DIR/NAME.sp run in batch mode, retried at each smaller step on a stall.
proc bench::ngspice {deck_name text {retry {}} {stall_fails 1}} {
    variable dir
    variable stall
    variable problems
    set attempts [list $text]
    if {[regexp {(?n)^(\.tran \S+ \S+ \S+ )(\S+)( uic)?$} $text line head step tail]} {
        foreach smaller $retry { lappend attempts [string map [list $line "$head$smaller$tail"] $text] }
    }
    set deck [file join $dir $deck_name.sp]
    set log  [file join $dir $deck_name.log]
    foreach attempt $attempts {
        write_text $deck $attempt
        set start [clock milliseconds]
        if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
            fail "$deck_name: ngspice stopped ($message)"
        }
        set output [read_text $log]
        set analysis ""
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $output -> seconds]} {
            set analysis ", $seconds s analysis"
        }
        set tran [lindex [regexp -inline {(?n)^\.tran .*$} $attempt] 0]
        note "$deck_name: [expr {([clock milliseconds] - $start) / 1000.0}] s wall$analysis $tran"
        if {![regexp $stall $output]} break
        note "$deck_name: stalled ([lindex [regexp -inline "(?n)($stall).*$" $output] 0])"
    }

    # a last stall fails unless stall_fails is 0
    if {[regexp $stall $output match] && $stall_fails} { fail "$deck_name: log reports '$match'" }
    foreach pattern $problems {
        if {[regexp -nocase $pattern $output]} { fail "$deck_name: log reports '$pattern'" }
    }
    return $output
}

# Holds each transient of a log to its stop time; tags name the stop_TAG echoes.
proc bench::check_stop {deck_name output stop {tags run}} {
    # An ASAP7 run can abort with exit code 0, so no transient goes unchecked.
    # echo prints six digits, hence the tolerance.
    if {[llength $tags] == 0} { fail "$deck_name: no transients to check" }
    foreach tag $tags {
        if {![regexp "(?n)^stop_$tag = (\\S+)" $output -> reached] || ![string is double -strict $reached]} {
            fail "$deck_name: transient $tag left no stop time"
        }
        if {$reached < $stop * (1 - 1e-5)} { fail "$deck_name: transient $tag stopped at $reached s of $stop s" }
    }
}

# True if a log reports a stalled or aborted transient.
proc bench::stalled {output} {
    variable stall
    return [regexp $stall $output]
}

# ---- Staged sessions ---------------------------------------------------------------

# Starts DIR/NAME.sp in ngspice pipe mode, logging to DIR/NAME.log; returns the channel.
proc bench::session_open {deck_name text} {
    variable dir
    variable sessions
    set deck [file join $dir $deck_name.sp]
    write_text $deck $text
    set chan [open "|ngspice -p $deck 2>@1" r+]
    fconfigure $chan -buffering line
    set log [open [file join $dir $deck_name.log] w]
    dict set sessions $chan [dict create name $deck_name log $log mark 0 start [clock milliseconds]]
    return $chan
}

# Output of one session command; a stall is left to the caller, other problems fail.
proc bench::session_send {chan command} {
    variable sessions
    variable problems
    set session [dict get $sessions $chan]
    set mark [expr {[dict get $session mark] + 1}]
    dict set sessions $chan mark $mark
    puts $chan $command
    puts $chan "echo mark_$mark"
    flush $chan
    set output ""
    while {1} {
        if {[gets $chan line] < 0} { fail "[dict get $session name]: ngspice ended during '$command'" }
        if {$line eq "mark_$mark"} break
        append output $line \n
    }
    puts -nonewline [dict get $session log] $output
    flush [dict get $session log]
    if {[stalled $output]} { return $output }
    foreach pattern $problems {
        if {[regexp -nocase $pattern $output]} {
            fail "[dict get $session name]: log reports '$pattern' after '$command'"
        }
    }
    return $output
}

# Last time point of the session's transient.
proc bench::session_time {chan} {
    set output [session_send $chan "print time\[length(time) - 1\]"]
    if {![regexp {= (\S+)} $output -> reached] || ![string is double -strict $reached]} {
        fail "[dict get $bench::sessions $chan name]: no last time point"
    }
    return $reached
}

# Ends a session and notes its wall and analysis time.
proc bench::session_close {chan} {
    variable sessions
    set session [dict get $sessions $chan]
    set output [session_send $chan "rusage time"]
    set analysis ""
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $output -> seconds]} {
        set analysis ", $seconds s analysis"
    }
    puts $chan quit
    flush $chan
    catch {close $chan}
    close [dict get $session log]
    dict unset sessions $chan
    note "[dict get $session name]: [expr {([clock milliseconds] - [dict get $session start]) / 1000.0}] s wall$analysis"
}

# Output of model/MODULE.py STEP ARGS on one thread; a non-zero exit fails.
proc bench::python {module step args} {
    # The BLAS pool alone costs a CPU second a call, and ngspice runs beside it.
    set ::env(OPENBLAS_NUM_THREADS) 1
    set ::env(OMP_NUM_THREADS) 1
    set script [path model $module.py]
    need $script
    if {[catch {exec python3 $script $step {*}$args 2>@1} output]} {
        fail "$module.py $step: $output"
    }
    return $output
}

# Dict of the "name = value" lines of text; "# note" lines are logged, others fail.
proc bench::figures {text {source figures}} {
    set found {}
    foreach line [split $text \n] {
        if {[string match "#*" $line]} {
            note [string trimleft [string range $line 1 end]]
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set found $figure $value
        } else {
            fail "$source: unread line '$line'"
        }
    }
    return $found
}

# Prints each figure as "name = value" on stdout and in the log.
proc bench::report {found} {
    dict for {figure value} $found {
        note "$figure = $value"
        puts "$figure = $value"
    }
    flush stdout
}

# CPU seconds of this bench and every finished child (ngspice, python).
proc bench::cpu_seconds {} {
    set stat [read_text /proc/self/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [format %.1f [expr {$ticks / double([exec getconf CLK_TCK])}]]
}

# CPU seconds at the end of the last step logged by cpu_step
namespace eval bench { variable cpu_mark 0.0 }

# Logs the CPU seconds of one step as "cpu: STEP N s", counted from the last
# step logged.
proc bench::cpu_step {step} {
    variable cpu_mark
    set now [cpu_seconds]
    note [format "cpu: %s %.1f s" $step [expr {$now - $cpu_mark}]]
    set cpu_mark $now
}

# ---- Jobs side by side ------------------------------------------------------------

# Runs a list of name and command pairs, at most limit at once, and returns
# name to output (stdout and stderr) in list order. After a job fails no more
# are started, those running are waited for, and the bench fails.
proc bench::run_jobs {jobs limit} {
    variable job_output
    variable job_finished
    if {![string is integer -strict $limit] || $limit < 1} { fail "jobs: '$limit' is not a count of jobs" }
    if {[llength $jobs] % 2} { fail "jobs: a name without a command" }
    set names [dict keys $jobs]
    if {[llength $names] != [llength $jobs] / 2} { fail "jobs: a name given twice" }

    set queue $jobs
    set running {}
    set outputs {}
    set failed {}
    set job_output {}
    set job_finished {}
    while {1} {
        while {[llength $queue] > 0 && [llength $failed] == 0 && [dict size $running] < $limit} {
            set queue [lassign $queue name command]
            if {[catch {open "|$command 2>@1" r} chan]} {
                lappend failed $name "not started ($chan)"
                break
            }
            fconfigure $chan -blocking 0
            dict set running $chan $name
            dict set job_output $chan ""
            fileevent $chan readable [list bench::job_read $chan]
        }
        if {[dict size $running] == 0} break
        vwait ::bench::job_finished

        # handlers may finish more than one job before vwait returns
        foreach {chan status message} $job_finished {
            set name [dict get $running $chan]
            set output [dict get $job_output $chan]
            dict unset running $chan
            dict unset job_output $chan
            dict set outputs $name $output
            if {$status} {
                set last [lindex [split [string trim $output] \n] end]
                lappend failed $name "[string trim $message]: $last"
            }
        }
        set job_finished {}
    }

    if {[llength $failed] > 0} { fail "[lindex $failed 0]: [lindex $failed 1]" }
    if {[dict size $outputs] != [llength $names]} {
        fail "jobs: [dict size $outputs] results of [llength $names] jobs"
    }
    set ordered {}
    foreach name $names { dict set ordered $name [dict get $outputs $name] }
    return $ordered
}

# Runs each name and spec pair as `tclsh SCRIPT job NAME`, limit at once, and
# returns name to result. A job reads its spec from DIR/NAME.job and writes
# its result to DIR/NAME.result; one that leaves none fails the bench. Each
# job's log is copied into the bench log past the three lines every log opens
# with, in the order the jobs were given, not as they ended.
proc bench::run_specs {script specs limit} {
    variable dir
    if {[llength $specs] % 2} { fail "jobs: a name without a spec" }
    set commands {}
    foreach {name spec} $specs {
        file delete [file join $dir $name.result]
        write_text [file join $dir $name.job] $spec
        lappend commands $name [list [info nameofexecutable] $script job $name]
    }
    run_jobs $commands $limit
    set results {}
    foreach {name spec} $specs {
        set path [file join $dir $name.result]
        if {![file exists $path]} { fail "$name: the job left no result" }
        set lines [split [string trimright [read_text [file join $dir ${name}_bench.log]] \n] \n]
        foreach line [lrange $lines 3 end] { note $line }
        dict set results $name [read_text $path]
    }
    return $results
}

# Reads a job's output; at its end waits for the job and records its status.
proc bench::job_read {chan} {
    variable job_output
    variable job_finished
    dict append job_output $chan [read $chan]
    if {![eof $chan]} return

    # A non-blocking close would not wait, so the exit status and the job's CPU time would be lost.
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    set status [catch {close $chan} message]
    lappend job_finished $chan $status $message
}

# ---- Clamp start -----------------------------------------------------------------

# The loaded ring with its bias has no operating point that converges, and a
# uic start alone kicks vbp and vbn by tens of millivolts, so a ring drifts
# for nanoseconds. A ring starts instead clamped at a full-swing eight-phase
# pattern through 100 Ohm while its bias and internal nodes settle; the
# clamps then go to 1 TOhm in the same session and the run resumes.
#
#   clamp_levels ?suffix?             ring node to start level, for bench::ic
#   clamp_lines ?suffix?              deck lines of the eight clamps of one ring
#   clamp_release release ?suffixes?  control lines: stop at release, open every
#                                     clamp, delete all; resume follows
#   clamp_start chan release ?offset expected extension count?
#                                     the same in a session, holding the clamps
#                                     on until offset is within 1 mV of expected;
#                                     returns offset at the release or "stalled"
#   clamp_settle chan wave save check extension count
#                                     runs on from check until the last two
#                                     cycles agree, at most count extensions
#
# A stop breakpoint left set ends the resumed run at once, hence delete all.
# At the window's ends the bias settles for up to 4 ns after a uic start, so
# the clamps hold until the replica output is within replica_settle of its
# DC level, which the window keeps within replica_limit of vctrl.

namespace eval bench {
    variable clamp_nodes   {p0 n0 p1 n1 p2 n2 p3 n3}
    variable clamp_pattern {1  0  1  0  0  1  0  1}
    variable clamp_swing   0.3
    variable clamp_ohms    100
    variable clamp_open    1e12
    variable replica_limit  0.010
    variable replica_settle 0.001
}

# Ring node to clamp level: high at vdd, low a full swing below it.
proc bench::clamp_levels {{suffix ""}} {
    variable vdd
    variable clamp_nodes
    variable clamp_pattern
    variable clamp_swing
    set levels {}
    foreach node $clamp_nodes high $clamp_pattern {
        dict set levels $node$suffix [expr {$high ? $vdd : $vdd - $clamp_swing}]
    }
    return $levels
}

# Bias nodes that sit at vdd once settled and that no window sweep gives.
# Left at zero by uic, amp_top pulls amp_d with it and the first steps at
# ff stall on amp_d.
proc bench::rail_levels {{bias xbias} {start xstart}} {
    variable vdd
    return [dict create $bias.amp_top $vdd $bias.pdb $vdd $start.up_s $vdd]
}

# Deck lines of the clamps of one ring, each through clamp_ohms to its level.
proc bench::clamp_lines {{suffix ""}} {
    variable vdd
    variable clamp_nodes
    variable clamp_pattern
    variable clamp_swing
    variable clamp_ohms
    set low [format %.5f [expr {$vdd - $clamp_swing}]]
    set text "Vclamp_high$suffix  clamp_high$suffix  0  {vdd}\n"
    append text "Vclamp_low$suffix   clamp_low$suffix   0  $low\n"
    foreach node $clamp_nodes high $clamp_pattern {
        set level [expr {$high ? "clamp_high$suffix" : "clamp_low$suffix"}]
        append text [format "%-16s %-10s %-16s %s\n" Rclamp_$node$suffix $node$suffix $level $clamp_ohms]
    }
    return [string trimright $text \n]
}

# Control lines that stop at release, open the clamps and delete the breakpoint.
proc bench::clamp_release {release {suffixes {""}}} {
    variable clamp_nodes
    variable clamp_open
    set lines [list "stop when time > $release" run]
    foreach suffix $suffixes {
        foreach node $clamp_nodes { lappend lines "alter rclamp_$node$suffix = $clamp_open" }
    }
    lappend lines "delete all"
    return $lines
}

# Runs a session to release and opens the clamps. With an expression offset
# (replica output less vctrl) and its settled value expected, the clamps
# hold on by extension at a time, at most count times, until offset lies
# within replica_settle of expected. Returns offset at the release, 0
# without one, or "stalled"; a bias not settled after count extensions is
# released all the same, and the caller judges the value.
proc bench::clamp_start {chan release {offset ""} {expected 0} {extension 1e-9} {count 0} {suffixes {""}}} {
    variable replica_settle
    set name [dict get $bench::sessions $chan name]
    set lines [clamp_release $release $suffixes]
    set verb run
    set value 0
    for {set held 0} {1} {incr held} {
        session_send $chan "stop when time > $release"
        if {[stalled [session_send $chan $verb]]} { return stalled }
        set verb resume
        set reached [session_time $chan]
        if {$reached < $release * (1 - 1e-6)} { fail "$name: run stopped at $reached s of $release s" }
        session_send $chan "delete all"
        if {$offset eq ""} break
        set output [session_send $chan "print ($offset)\[length(time) - 1\]"]
        if {![regexp {= ([-+0-9.eE]+)} $output -> value] || ![string is double -strict $value]} {
            fail "$name: no value of $offset at the release"
        }
        if {abs($value - $expected) <= $replica_settle || $held >= $count} break
        set release [expr {$release + $extension}]
    }
    foreach line [lrange $lines 2 end] { session_send $chan $line }
    return $value
}

# Runs on to check, then by extension at a time, at most count times, until
# the last two ring cycles in wave agree within 1 % in period and swing.
# save is the wrdata command that writes wave. Returns the figures of
# tuning.py cycles with extensions, or "stalled".
proc bench::clamp_settle {chan wave save check extension count} {
    set name [dict get $bench::sessions $chan name]
    for {set extensions 0} {1} {incr extensions} {
        session_send $chan "stop when time > $check"
        if {[stalled [session_send $chan resume]]} { return stalled }
        set reached [session_time $chan]
        if {$reached < $check * (1 - 1e-6)} { fail "$name: run stopped at $reached s of $check s" }
        session_send $chan "delete all"
        session_send $chan $save
        set cycles [figures [python tuning cycles $wave] $name]
        dict set cycles extensions $extensions
        if {[dict get $cycles agree] || $extensions >= $count} { return $cycles }
        set check [expr {$check + $extension}]
    }
}

# ---- Circuit helpers ------------------------------------------------------------

# Fin count of a pump instance (pump_i, pump_p) in spice/pump_filter.sp.
proc bench::pump_fins {pump} {
    set text [read_text [path spice pump_filter.sp]]
    if {![regexp -nocase "(?n)^x$pump\\s.*\\scharge_pump\\s.*fins=(\\d+)" $text -> fins]} {
        fail "no fin count for x$pump in spice/pump_filter.sp"
    }
    return $fins
}

# Kit cells (renamed as by scripts/kit.tcl) that a netlist (the bench's) lacks, as text.
proc bench::kit_text {names {netlist ""}} {
    if {$netlist eq ""} { set netlist $bench::netlist }
    set present [lmap {-> cell} [regexp -all -inline -nocase {\n\.subckt\s+(\S+)} "\n[read_text $netlist]"] {
        string tolower $cell
    }]
    set kit [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]
    need $kit
    set table [kit_subckts $kit]
    set seen {}
    foreach cell $present { dict set seen $cell 1 }
    foreach cell $names {
        if {[catch {set seen [kit_cell $table $cell $seen]} message]} { fail $message }
    }
    set text ""
    dict for {cell body} $seen {
        if {$body ne "1"} { append text $body \n }
    }
    return $text
}

# .include line of DIR/kit_cells.spice holding the kit cells the netlist lacks.
proc bench::kit_include {names} {
    variable dir
    set text [kit_text $names]
    if {$text eq ""} { return "" }
    set path [file join $dir kit_cells.spice]
    write_text $path "* bench-only kit cells, written by scripts/bench.tcl\n$text"
    return ".include $path"
}

# ---- Ring tuning window ----------------------------------------------------------

# Runs the DC window deck, writes DIR/dc.csv and returns {low high bias_table}.
proc bench::window {{step 0.005}} {
    variable dir
    variable header
    variable netlist
    variable vdd
    variable window_columns
    variable window_nodes
    set down [file join $dir dc_down.txt]
    set up   [file join $dir dc_up.txt]
    foreach wave [list $down $up] { file delete $wave }
    set deck [fill ring_window [dict create \
        header    $header \
        netlist   $netlist \
        ring      [path spice ring.sp] \
        pumps     [path spice pump_filter.sp] \
        pump_i    [pump_fins pump_i] \
        middle    0.4 \
        start     0.2 \
        stop      [format %.4f [expr {$vdd - 0.05}]] \
        step      $step \
        wave_down $down \
        wave_up   $up]]
    ngspice dc $deck

    # both halves hold 0.4 V; the lower one is reversed to rise
    set lower [lrange [split [string trim [read_text $down]] \n] 1 end]
    set upper [lrange [split [string trim [read_text $up]] \n] 1 end]
    if {[llength $lower] < 2 || [llength $upper] < 2} { fail "dc sweep: fewer than two rows in a half" }
    set rows [concat [lreverse [lrange $lower 1 end]] $upper]
    set csv "[join $window_columns ,]\n"
    foreach row $rows {
        if {[llength $row] != [llength $window_columns]} {
            fail "dc sweep: row '$row' does not hold [llength $window_columns] columns"
        }
        append csv [join $row ,] \n
    }
    write_text [file join $dir dc.csv] $csv
    lassign [python tuning window [file join $dir dc.csv]] low high
    if {![string is double -strict $low] || ![string is double -strict $high]} {
        fail "tuning.py window: no window"
    }
    note "dc window: vctrl $low to $high V"
    set table [dict create nodes $window_nodes rows $rows]
    set top [window_top $low $high $step $table]
    if {$top < $high} { note "window top lowered to $top V, where the heaviest band keeps running" }
    return [list $low $top $table]
}

# Highest DC point of the window where the heaviest band runs at 1 GHz or more
# with 150 mV of swing, found by short ring runs from the top down.
proc bench::window_top {low high step table} {
    # At ss, -40 C the DC conditions held up to 0.46 V while the ring stopped
    # well below that, so the DC window alone admits points with no ring.
    variable dir
    variable vdd
    set heaviest 7
    set stop     3e-9
    set tries    12
    set tried {}
    for {set count 0} {$count <= $tries} {incr count} {
        set answer [python tuning top $low $high $step {*}$tried]
        if {![regexp {^(try|top) = (\S+)$} $answer -> kind vctrl]} { fail "tuning.py top: unread '$answer'" }
        if {$kind eq "top"} { return $vctrl }

        set tag window_b${heaviest}_[string map {. _} $vctrl]
        set wave [file join $dir $tag.txt]
        set nodes [bias_at $table $vctrl]
        set level [expr {$vdd - 0.3}]
        foreach {node value} [list p0 $vdd n0 $level p1 $vdd n1 $level p2 $level n2 $vdd p3 $level n3 $vdd] {
            dict set nodes $node $value
        }
        set deck [fill blocks_point [dict create \
            header     $bench::header \
            netlist    $bench::netlist \
            ring       [path spice ring.sp] \
            near       [path bench decks blocks_ring.sp] \
            band0      "{vdd}" \
            band1      "{vdd}" \
            band2      "{vdd}" \
            vctrl      $vctrl \
            ic         [ic $nodes] \
            stop       $stop \
            step       2p \
            stop_lines [stop_lines] \
            wave       $wave]]
        check_stop $tag [ngspice $tag $deck {1p}] $stop
        set point [figures [python tuning point $wave] "tuning.py point"]
        set runs [figures [python tuning runs [dict get $point ring_ghz] [dict get $point swing_mv]] "tuning.py runs"]
        note "window top: band $heaviest at vctrl $vctrl V runs at [dict get $point ring_ghz] GHz,\
            swing [dict get $point swing_mv] mV, kept [dict get $runs runs]"
        lappend tried $vctrl=[dict get $runs runs]
    }
    fail "window top not found in $tries ring runs"
}

# Bias node voltages at vctrl, interpolated in a window sweep; outside it fails.
proc bench::bias_at {table vctrl} {
    set rows [dict get $table rows]
    set nodes [dict get $table nodes]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$vctrl < $first || $vctrl > $last} { fail "vctrl $vctrl V lies outside the bias sweep $first to $last V" }
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $vctrl} {
            set v0 [lindex $previous 0]
            set v1 [lindex $row 0]
            set share [expr {$v1 > $v0 ? ($vctrl - $v0) / ($v1 - $v0) : 0.0}]
            set result {}
            foreach node [lrange $nodes 1 end] a [lrange $previous 1 end] b [lrange $row 1 end] {
                if {$node ne "-"} { dict set result $node [expr {$a + $share * ($b - $a)}] }
            }
            return $result
        }
        set previous $row
    }
}
