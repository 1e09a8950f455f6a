#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loopdeck.tcl  closed-loop deck, behavioural or transistor blocks
# ----------------------------------------------------------------------------
# Sourced by bench/loop.tcl, or run alone:
#   tclsh scripts/loopdeck.tcl -out deck.sp -header H -netlist N ?-osc beh|tran?
#         ?-div beh|tran? ?-pump beh|tran? ?-key value ...?
# With every block on transistors the deck instantiates pll_core; otherwise the
# same blocks are placed flat, with the chosen ones behavioural.

namespace eval loopdeck {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Behavioural figures fitted at tt, band 3: ring sweep (K_v), ring with
    # vbn held (K_p), replica output conductance (gmb), pump DC currents.
    variable defaults {
        header     ""
        netlist    ""
        includes   {}
        osc        beh
        div        beh
        pump       beh
        vdd        0.7
        vlock      0.4056
        band       3
        f0         4g
        v0         0.4056
        kv         36g
        kp         13.5g
        gmb        0.58m
        icp1       2.9u
        icp2       46u
        pump_i     fins=1
        pump_p     fins=16
        kick       1
        ic         {}
        refdelay   1n
        refsource  50
        enable     3n
        stop       400n
        step       5p
        wrdata     loop.dat
        control    1
    }

    # kit cells that only a parent places (lane stand-ins)
    variable bench_cells {INVx3_ASAP7_75t_R}

    # The kit flip-flops need abstol 1e-10. rshunt (1 nS from every node,
    # 0.4 nA on vctrl) lets more of the BSIM-CMG loop runs through without
    # "Timestep too small".
    variable options "method=trap abstol=1e-10 rshunt=1e9"
}

# ---- kit cells --------------------------------------------------------------

# Same renaming as scripts/netlist.tcl (M to N devices, W and layout tags
# dropped), for the kit cells that only a parent or the bench instantiates.
proc loopdeck::kit_cells {names present} {
    set path [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]
    set text [read [set f [open $path]]][close $f]
    regsub -all {\n\+} $text { } text
    set table [dict create]
    foreach part [lrange [split [regsub -all {\n\.subckt } $text "\x01"] "\x01"] 1 end] {
        set end [string first "\n.ends" $part]
        dict set table [string tolower [lindex $part 0]] ".subckt [string range $part 0 [expr {$end - 1}]]\n.ends\n"
    }
    set out ""
    set done [string tolower $present]
    set queue $names
    while {[llength $queue]} {
        set queue [lassign $queue name]
        set key [string tolower $name]
        if {$key in $done} continue
        lappend done $key
        if {![dict exists $table $key]} { error "the kit has no cell $name" }
        foreach line [split [dict get $table $key] \n] {
            regsub -all {\s\$\S+} $line {} line
            if {[regexp -nocase {^m(\S+)\s+(.*)$} $line -> device rest]} {
                regsub -nocase {\sW=\S+} $rest {} rest
                set line "Nm$device $rest"
            } elseif {[regexp -nocase {^x\S+\s} $line]} {
                lappend queue [lindex [regsub {\s\S+=\S+.*$} $line {}] end]
            }
            append out $line\n
        }
    }
    return $out
}

proc loopdeck::subckts_in {path} {
    set text [read [set f [open $path]]][close $f]
    return [lmap {-> name} [regexp -all -inline -nocase {\n\.subckt\s+(\S+)} "\n$text"] {set name}]
}

# ---- blocks -----------------------------------------------------------------

proc loopdeck::oscillator {o} {
    set s ""
    if {[dict get $o osc] eq "beh"} {
        append s "xvco    vctrl vbp p0 n0 clk vdd vss vco_beh\n"
        append s "+ f0=[dict get $o f0] v0=[dict get $o v0] kv=[dict get $o kv]"
        append s " kp=[dict get $o kp] gmb=[dict get $o gmb]\n"
        if {[dict get $o pump] eq "tran"} {
            # vbn for the transistor pumps, from a replica that drives no ring
            append s "xrbaux  vctrl vbn vbp_aux pd vdd vss replica_bias\n"
            append s "xbsaux  vbn vbp_aux pd vdd vss bias_startup\n"
            append s "Caux    vbp_aux vss {0.5p*cfac}\n"
        }
        return $s
    }
    append s "xbias   vctrl vbn vbp pd vdd vss replica_bias\n"
    append s "xstart  vbn vbp pd vdd vss bias_startup\n"
    append s "xring   p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd vss ring\n\n"
    append s "xconv0  p0 n0 clk vdd vss cml_to_cmos\n"
    foreach k {1 2 3} {
        append s "xconv$k  p$k n$k dummy$k vdd vss cml_to_cmos\n"
        append s "Cw_dummy$k dummy$k vss 0.15f\n"
    }
    append s "\n"
    foreach k {0 1 2 3} {
        append s "xphase$k p$k n$k ph$k vdd vss phase_buffer\n"
        append s "xphase[expr {$k + 4}] n$k p$k ph[expr {$k + 4}] vdd vss phase_buffer\n"
    }
    for {set k 0} {$k < 8} {incr k} {
        append s "xlane$k  vss vddl ph$k lane$k INVx3_ASAP7_75t_R\n"
        append s "Cw_ph$k   ph$k vss 0.15f\n"
        append s "Cw_lane$k lane$k vss 0.15f\n"
    }
    return $s
}

proc loopdeck::divider {o} {
    if {[dict get $o div] eq "beh"} {
        return "xdiv    clk fb vdd vss divider_beh\n"
    }
    return "xdiv    clk fb vdd vss divider\n"
}

proc loopdeck::pumps {o} {
    if {[dict get $o pump] eq "beh"} {
        set s    "xpumpi  up upb dn dnb vctrl vbn vdd vss pump_beh icp=[dict get $o icp1]\n"
        append s "xpumpp  up upb dn dnb vbp vbn vdd vss pump_beh icp=[dict get $o icp2]\n"
        if {[dict get $o osc] eq "beh"} { append s "Rvbn    vbn vss 1g\n" }
        return $s
    }
    set s    "xpumpi  up upb dn dnb vctrl vbn vdd vss charge_pump [dict get $o pump_i]\n"
    append s "xpumpp  up upb dn dnb vbp vbn vdd vss charge_pump [dict get $o pump_p]\n"
    append s "xpre    hold vctrl vdd vss vctrl_preset\n"
    return $s
}

# ---- deck -------------------------------------------------------------------

proc loopdeck::deck {args} {
    variable defaults
    variable bench_cells
    variable root
    variable options
    set o [dict merge $defaults $args]
    foreach key {header netlist} {
        if {[dict get $o $key] eq ""} { error "loopdeck: -$key is required" }
    }
    foreach key {osc div pump} {
        if {[dict get $o $key] ni {beh tran}} { error "loopdeck: -$key must be beh or tran" }
    }
    set core [expr {[dict get $o osc] eq "tran" && [dict get $o div] eq "tran" && [dict get $o pump] eq "tran"}]

    set s "* closed loop, oscillator [dict get $o osc], divider [dict get $o div], pump [dict get $o pump]\n"
    append s ".include [dict get $o header]\n"
    append s ".include [dict get $o netlist]\n"
    set present [subckts_in [dict get $o netlist]]
    set spice [file join $root spice]
    if {[dict get $o osc] eq "tran"} { append s ".include [file join $spice ring.sp]\n" }
    if {[dict get $o div] eq "tran"} { append s ".include [file join $spice divider.sp]\n" }
    if {$core} { append s ".include [file join $spice pump_filter.sp]\n.include [file join $spice pll_core.sp]\n" }
    foreach {key file} {osc vco.sp div divider_beh.sp pump pump_beh.sp} {
        if {[dict get $o $key] eq "beh"} { append s ".include [file join $spice behavioural $file]\n" }
    }
    foreach path [dict get $o includes] { append s ".include $path\n" }

    set kit [kit_cells $bench_cells $present]
    if {$kit ne ""} { append s "\n* ---- kit cells placed by the bench ----\n$kit" }

    # ---- supplies and controls
    set vdd [dict get $o vdd]
    set period 4n
    append s "\n* ---- supplies ----\n"
    append s "Vdd     vdd   0 {vdd}\n"
    append s "Vddl    vddl  0 {vdd}\n"
    append s "Vbench  vbench 0 {vdd}\n"
    append s "Vvss    vss   0 0\n\n"
    append s "* ---- controls ----\n"
    append s "Vpd     pd    0 0\n"
    append s "Vhold   hold  0 0\n"
    set code [dict get $o band]
    foreach bit {0 1 2} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append s "Vband$bit  band$bit 0 $level\n"
    }
    set t_en [dict get $o enable]
    append s "Ven     en    0 pwl(0 0 $t_en 0 [expr {[spice_value $t_en] + 20e-12}] {vdd})\n\n"

    # ---- reference
    # With a kit BUFx2 or a 1 kOhm source the transient stalled far more
    # often, so the source is 50 Ohm into a buffer built from devices.
    append s "* ---- reference, 20 ps edges through a source resistance and a buffer ----\n"
    append s "Vref     refsrc 0 pulse(0 {vdd} [dict get $o refdelay] 20p 20p 1.98n $period)\n"
    append s "Rref     refsrc refin {[dict get $o refsource]*rfac}\n"
    append s "Nrefa_n  refmid refin  vss    vss    nmos_lvt l=20n nfin=2\n"
    append s "Nrefa_p  refmid refin  vbench vbench pmos_lvt l=20n nfin=2\n"
    append s "Nrefb_n  ref    refmid vss    vss    nmos_lvt l=20n nfin=4\n"
    append s "Nrefb_p  ref    refmid vbench vbench pmos_lvt l=20n nfin=4\n"
    append s "Cw_refin refin  vss 0.15f\n"
    append s "Cw_refmid refmid vss 0.15f\n"
    append s "Cw_ref   ref    vss 0.15f\n\n"

    # ---- loop
    append s "* ---- loop ----\n"
    if {$core} {
        append s "xcore   ref en hold pd band0 band1 band2 fb vctrl vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vddl vss pll_core\n"
        set p0 xcore.p0
        set n0 xcore.n0
    } else {
        append s "xpfd    ref fb en up upb dn dnb vdd vss pfd\n"
        append s [pumps $o]
        append s "xfilter vctrl vbp vss loop_filter\n"
        append s [divider $o]
        append s [oscillator $o]
        append s "\n* ---- wire load ----\n"
        foreach net {up upb dn dnb clk fb vbn} { append s "Cw_$net $net vss 0.15f\n" }
        set p0 p0
        set n0 n0
    }

    # ---- start
    set vlock [dict get $o vlock]
    append s "\n* ---- start at the lock point ----\n"
    set nodes [dict create vctrl $vlock vbp $vlock]
    if {[dict get $o osc] eq "tran" && [dict get $o kick]} {
        # a symmetric ring rests at its balanced point, so it starts in its own mode
        set prefix [expr {$core ? "xcore." : ""}]
        foreach {node level} [list p0 $vdd n0 $vlock p1 $vdd n1 $vlock p2 $vlock n2 $vdd p3 $vlock n3 $vdd] {
            dict set nodes $prefix$node $level
        }
    }
    dict for {node level} [dict get $o ic] {
        if {$node ni {vctrl vbp} && $core} { set node xcore.$node }
        dict set nodes $node $level
    }
    set ic ".ic"
    dict for {node level} $nodes { append ic " v($node)=$level" }
    append s "$ic\n"

    # ---- analysis
    append s "\n.option $options\n"
    append s ".save v(ref) v(fb) v(vctrl) v(vbp) v($p0) v($n0) vdd#branch\n"
    # Starting from the initial conditions skips an operating point, which
    # the kit flip-flops and the behavioural latches make unreliable.
    append s ".tran 1p [dict get $o stop] 0 [dict get $o step] uic\n"
    if {[dict get $o control]} {
        append s ".control\n"
        append s "run\n"
        append s "let tend = time\[length(time) - 1\]\n"
        append s "echo \"stop_time = \$&tend\"\n"
        append s "rusage time traniter tranpoints\n"
        append s "wrdata [dict get $o wrdata] [vectors $p0 $n0]\n"
        append s "quit\n"
        append s ".endc\n"
    }
    append s ".end\n"
    return $s
}

# vectors of the loop waveform file, in the order ref fb vctrl vbp ring supply
proc loopdeck::vectors {{p0 xcore.p0} {n0 xcore.n0}} {
    return "v(ref) v(fb) v(vctrl) v(vbp) v($p0)-v($n0) i(vdd)"
}

# value of a SPICE number with a scale suffix
proc loopdeck::spice_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} $text -> number suffix]} {
        error "not a SPICE number: $text"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# ---- command line -----------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options {}
    set out ""
    foreach {key value} $argv {
        set key [string trimleft $key -]
        if {$key eq "out"} { set out $value } else { dict set options $key $value }
    }
    if {$out eq ""} {
        puts stderr "usage: tclsh scripts/loopdeck.tcl -out DECK -header H -netlist N ?-key value ...?"
        exit 2
    }
    set f [open $out w]
    puts -nonewline $f [loopdeck::deck {*}$options]
    close $f
}
