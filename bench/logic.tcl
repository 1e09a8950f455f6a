#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic.tcl  lint, synthesis, logic bench and reset test
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]

# ---- Environment and log -----------------------------------------------------

# No corner bears on the logic, so only the run folder is taken from signoff.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
}
file mkdir $dir
set bench::name logic
set bench::dir  $dir
set bench::log  [open [file join $dir logic_bench.log] w]
bench::note "logic bench in $dir"

foreach tool {verilator yosys iverilog vvp python3} {
    if {[auto_execok $tool] eq ""} { bench::fail "$tool is not on the path" }
}

set sources {}
foreach name {reset_sync fb_counter gray_sync pll_ctrl} {
    lappend sources [file join $root rtl $name.sv]
}
bench::need {*}$sources [file join $root bench logic reset_test.sv]

# Runs a command, logs its output to DIR/NAME.log and returns {status output}.
proc run {name args} {
    global dir
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        bench::fail "$name: [lindex $args 0] did not run ($output)"
    }
    bench::write_text [file join $dir $name.log] $output
    bench::note "$name: exit $status, [llength [split $output \n]] lines of output"
    return [list $status $output]
}

# ---- Lint --------------------------------------------------------------------

# Warnings are made non-fatal so that each one is counted; an error exit with
# no message of its own means the tool broke.
lassign [run lint verilator --lint-only -Wall -Wno-fatal --top-module pll_ctrl {*}$sources] status output
set lint_issues [llength [regexp -all -inline -line {^%(?:Warning|Error)[-:]} $output]]
if {$status && $lint_issues == 0} { bench::fail "lint: verilator failed without a message" }
foreach line [regexp -all -inline -line {^%(?:Warning|Error)[-:].*$} $output] { bench::note "lint: $line" }
bench::note "lint: $lint_issues warnings and errors"
bench::cpu_step lint

# ---- Synthesis latch check ---------------------------------------------------

set ::env(TMPDIR) /tmp
set script "read_slang [join $sources] --top pll_ctrl; synth -top pll_ctrl -flatten; stat"
lassign [run synthesis yosys -p $script] status output
if {$status} { bench::fail "synthesis: yosys exited with $status, see synthesis.log" }
set stat_at [string last "=== pll_ctrl ===" $output]
if {$stat_at < 0} { bench::fail "synthesis: no statistics of pll_ctrl in the log" }
set stat [string range $output $stat_at end]
set flops 0
set latches 0
foreach {line count cell} [regexp -all -inline -line {^\s+(\d+)\s+(\$\S+)\s*$} $stat] {
    if {[regexp -nocase {latch} $cell]} { incr latches $count }
    if {[regexp -nocase {dff} $cell]} { incr flops $count }
}
if {$flops == 0} { bench::fail "synthesis: no flip-flops in the statistics, which were not read" }

# An incomplete assignment to a constant comes out of read_slang as a
# combinational loop rather than a latch cell, so loops count as latches.
set loops [llength [regexp -all -inline -line {^Warning: found logic loop} $output]]
bench::note "synthesis: $flops flip-flops, $latches latches, $loops logic loop warnings"
incr latches $loops
bench::cpu_step synthesis

# ---- Logic bench on the plant ----------------------------------------------------

lassign [run cases python3 [file join $root bench logic run_cases.py] [file join $dir cases]] status output
if {$status} { bench::fail "cases: run_cases.py exited with $status, see cases.log" }
set found [bench::figures $output run_cases.py]
if {![dict exists $found failures] || ![string is integer -strict [dict get $found failures]]} {
    bench::fail "cases: no failure count"
}
set case_failures [dict get $found failures]
bench::cpu_step cases

# ---- Reset test in Icarus ----------------------------------------------------------

set image [file join $dir reset_test.vvp]
lassign [run reset_build iverilog -g2012 -o $image -s reset_test {*}$sources \
             [file join $root bench logic reset_test.sv]] status output
if {$status} { bench::fail "reset test: iverilog exited with $status, see reset_build.log" }
lassign [run reset_test vvp -n $image] status output
if {$status} { bench::fail "reset test: vvp exited with $status, see reset_test.log" }
set found [bench::figures [string trim $output] reset_test.sv]
if {![dict exists $found unknown] || ![string is integer -strict [dict get $found unknown]]} {
    bench::fail "reset test: no count of unknown outputs"
}
bench::cpu_step reset_test

# ---- Figures ---------------------------------------------------------------------

set failures [expr {$lint_issues + $latches + $case_failures}]
bench::note "failures: $lint_issues lint, $latches latches, $case_failures bench checks"
bench::note "cpu: total [bench::cpu_seconds] s"
bench::report [dict create failures $failures unknown [dict get $found unknown]]
