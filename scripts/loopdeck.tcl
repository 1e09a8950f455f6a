#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loopdeck.tcl  closed-loop deck, behavioural or transistor blocks
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval loopdeck {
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
        kick       1
        ic         {}
        refdelay   1n
        refsource  50
        enable     3n
        stop       400n
        step       5p
        wrdata     loop.dat
        control    1
        clamp      0
        swing      0
        template   loop
        fill       {}
        supplies   {}
    }

    # kit cells that only a parent places (lane stand-ins)
    variable bench_cells {INVx3_ASAP7_75t_R}
}

# ---- Blocks placed flat ---------------------------------------------------------

proc loopdeck::oscillator {o} {
    set s ""
    if {[dict get $o osc] eq "beh"} {
        append s "xvco    vctrl vbp p0 n0 clk phase vdd vss vco_beh\n"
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
    if {[dict get $o div] eq "beh" && [dict get $o osc] eq "beh"} {
        return "xdiv    phase fb vdd vss divider_phase\n"
    }
    if {[dict get $o div] eq "beh"} {
        return "xdiv    clk fb vdd vss divider_beh\n"
    }
    return "xdiv    clk fb vdd vss divider\n"
}

# The behavioural pumps take the loop filter on the same rail as pump_filter.
proc loopdeck::pumps {o} {
    if {[dict get $o pump] eq "beh"} {
        set s    "xpumpi  up upb dn dnb vctrl vbn vdd vss pump_beh icp=[dict get $o icp1]\n"
        append s "xpumpp  up upb dn dnb vbp vbn vdd vss pump_beh icp=[dict get $o icp2]\n"
        append s "xfilter vctrl vbp vdd loop_filter\n"
        if {[dict get $o osc] eq "beh"} { append s "Rvbn    vbn vss 1g\n" }
        return $s
    }
    return "xpumps  up upb dn dnb hold vctrl vbp vbn vdd vss pump_filter\n"
}

# ---- Clamp start -------------------------------------------------------------------

# A uic start kicks vbp and vbn by tens of millivolts, and the ring then
# drifts for nanoseconds. With clamp set, the ring nodes are held at a
# full-swing eight-phase pattern, and vbp and vbn at their levels in the
# initial conditions, through 100 Ohm while every other node settles; the
# session releases them at that time with release_commands. The clamped
# nodes are ports of a copy of pll_core that differs from the cell only in
# its port list.
namespace eval loopdeck {
    variable clamp_nodes {p0 n0 p1 n1 p2 n2 p3 n3 vbn}
}

proc loopdeck::clamp_pattern {vdd} {
    set high [format %.4f $vdd]
    set low [format %.4f [expr {$vdd - 0.3}]]
    return [list p0 $high n0 $low p1 $high n1 $low p2 $low n2 $high p3 $low n3 $high]
}

proc loopdeck::clamped_core {} {
    variable clamp_nodes
    set text [bench::read_text [bench::path spice pll_core.sp]]
    if {![regexp -indices {(?n)^\.subckt pll_core [^\n]*(\n\+[^\n]*)*} $text header]} {
        error "loopdeck: no .subckt pll_core in pll_core.sp"
    }
    set ports "[string range $text {*}$header] $clamp_nodes"
    set body [string range $text [expr {[lindex $header 1] + 1}] end]
    if {![regsub {(?n)^\.ends pll_core\s*$} $body ".ends pll_core_clamped" body]} {
        error "loopdeck: no .ends pll_core in pll_core.sp"
    }
    return "[string map {".subckt pll_core " ".subckt pll_core_clamped "} $ports]$body"
}

# The capacitors of the bands switched off hang on their open switches, and
# a plate that starts at zero creeps for tens of nanoseconds while the
# switch's leakage and its conduction below ground find a level; the ring's
# period moved by 4e-4 a feedback period at 16 ns at ss. Each such plate
# starts instead where the capacitor holds vdd less the ring's swing, which
# puts the plate's lowest point near ground.
proc loopdeck::plate_levels {band vdd swing} {
    set levels {}
    foreach {node level} [clamp_pattern $vdd] {
        set stage [string index $node 1]
        set side [string index $node 0]
        foreach bit {0 1 2} {
            if {($band >> $bit) & 1} continue
            dict set levels xcore.xring.xband$stage.b$side$bit [format %.4f [expr {$level - $vdd + $swing}]]
        }
    }
    return $levels
}

# clamp sources and resistors, from the node levels of the start
proc loopdeck::clamp_lines {levels} {
    set s ""
    dict for {node level} $levels {
        append s [format "Vclamp_%-4s clamp_%-4s 0 %.5f\n" $node $node $level]
        append s [format "Rclamp_%-4s %-4s clamp_%-4s 100\n" $node $node $node]
    }
    return $s
}

# ---- Split supplies ------------------------------------------------------------------

# The clamped core's instance lines repeated with each group's vdd on a port
# of its own (vdd_GROUP), from groups of group name to instance names; the
# deck meters each port from vdd. An instance on vdd in no group is an
# error, so no current goes unmetered.
proc loopdeck::split_supplies {loop groups} {
    set first [string first ".subckt pll_core_clamped " $loop]
    set last [string first ".ends pll_core_clamped" $loop]
    if {$first < 0 || $last < $first} { error "loopdeck: no pll_core_clamped to split" }
    set ports [join [lmap group [dict keys $groups] {string cat vdd_ $group}]]

    set lines {}
    set header 1
    set placed {}
    foreach line [split [string range $loop $first [expr {$last - 1}]] \n] {
        if {$header && ([string match ".subckt *" $line] || [string match "+*" $line])} {
            lappend lines $line
            continue
        }
        if {$header} {
            lset lines end "[lindex $lines end] $ports"
            set header 0
        }
        set words [regexp -all -inline {\S+} $line]
        if {"vdd" in $words} {
            set device [string tolower [lindex $words 0]]
            set owner ""
            dict for {group devices} $groups {
                if {$device in $devices} { set owner $group }
            }
            if {$owner eq ""} { error "loopdeck: '$line' is on vdd in no supply group" }
            regsub -all {(\s)vdd(?=\s|$)} $line "\\1vdd_$owner" line
            lappend placed $device
        }
        lappend lines $line
    }
    foreach device [concat {*}[dict values $groups]] {
        if {$device ni $placed} { error "loopdeck: no instance $device on vdd in pll_core" }
    }
    set loop "[string range $loop 0 [expr {$first - 1}]][join $lines \n][string range $loop $last end]"
    if {[regsub {(\n\+[^\n]*) pll_core_clamped\n} $loop "\\1 $ports pll_core_clamped\n" loop] != 1} {
        error "loopdeck: no instance of pll_core_clamped"
    }
    return $loop
}

proc loopdeck::release_commands {} {
    return [lmap node [list {*}$loopdeck::clamp_nodes vbp] {string cat "alter rclamp_$node = 1e12"}]
}

# ---- Deck --------------------------------------------------------------------------

# Closed-loop deck from options (see defaults); errors name the bad option.
# With every block on transistors the deck places pll_core, otherwise the
# blocks go in flat with the chosen ones behavioural.
proc loopdeck::deck {args} {
    variable defaults
    variable bench_cells
    set o [dict merge $defaults $args]
    foreach key {header netlist} {
        if {[dict get $o $key] eq ""} { error "loopdeck: -$key is required" }
    }
    foreach key {osc div pump} {
        if {[dict get $o $key] ni {beh tran}} { error "loopdeck: -$key must be beh or tran" }
    }
    set core [expr {[dict get $o osc] eq "tran" && [dict get $o div] eq "tran" && [dict get $o pump] eq "tran"}]

    # includes
    set includes {}
    if {[dict get $o osc] eq "tran"} { lappend includes [bench::path spice ring.sp] }
    if {[dict get $o div] eq "tran"} { lappend includes [bench::path spice divider.sp] }
    if {[dict get $o pump] eq "tran"} { lappend includes [bench::path spice pump_filter.sp] }
    if {$core} { lappend includes [bench::path spice pll_core.sp] }
    foreach {key file} {osc vco.sp div divider_beh.sp pump pump_beh.sp} {
        if {[dict get $o $key] eq "beh"} { lappend includes [bench::path spice behavioural $file] }
    }
    lappend includes {*}[dict get $o includes]

    # loop
    set clamped [expr {$core && [bench::spice_value [dict get $o clamp]] > 0}]
    if {$clamped} {
        set loop "[clamped_core]\n"
        append loop "xcore   ref en hold pd band0 band1 band2 fb vctrl vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vddl vss\n"
        append loop "+ [join $loopdeck::clamp_nodes] pll_core_clamped\n\n"
        set p0 p0
        set n0 n0
    } elseif {$core} {
        set loop "xcore   ref en hold pd band0 band1 band2 fb vctrl vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vddl vss pll_core\n"
        set p0 xcore.p0
        set n0 xcore.n0
    } else {
        set loop "xpfd    ref fb en up upb dn dnb vdd vss pfd\n"
        append loop [pumps $o] [divider $o] [oscillator $o]
        append loop "\n* wire load\n"
        foreach net {up upb dn dnb clk fb vbn} { append loop "Cw_$net $net vss 0.15f\n" }
        set p0 p0
        set n0 n0
    }

    # start at the lock point; a symmetric ring rests at its balanced point,
    # so it starts in its own mode
    set vdd [dict get $o vdd]
    set vlock [dict get $o vlock]
    # uic starts every node left out at zero, supplies too, and the loop
    # filter returns to vdd, so the supplies are listed with the rest
    set nodes [dict create vdd $vdd vddl $vdd vbench $vdd vctrl $vlock vbp $vlock]
    if {$clamped} {
        set nodes [dict merge $nodes [clamp_pattern $vdd]]
        if {[dict get $o swing] > 0} {
            set nodes [dict merge $nodes [plate_levels [dict get $o band] $vdd [dict get $o swing]]]
        }
    } elseif {[dict get $o osc] eq "tran" && [dict get $o kick]} {
        set prefix [expr {$core ? "xcore." : ""}]
        foreach {node level} [list p0 $vdd n0 $vlock p1 $vdd n1 $vlock p2 $vlock n2 $vdd p3 $vlock n3 $vdd] {
            dict set nodes $prefix$node $level
        }
    }
    # With the behavioural ring the bias nodes belong to the replica that
    # serves the transistor pumps alone.
    set aux [expr {[dict get $o osc] eq "beh" && [dict get $o pump] eq "tran"}]
    dict for {node level} [dict get $o ic] {
        if {$aux} {
            if {$node eq "vbp"} { set node vbp_aux }
            if {[string match xbias.* $node]} { set node xrbaux.[string range $node 6 end] }
            if {$node ni {vctrl vbn vbp_aux} && ![string match xrbaux.* $node]} continue
        }
        if {$node ni {vdd vddl vbench vctrl vbp} && $core && !($clamped && $node in $loopdeck::clamp_nodes)} {
            set node xcore.$node
        }
        dict set nodes $node $level
    }
    if {$clamped} {
        set levels [clamp_pattern $vdd]
        foreach node {vbp vbn} {
            if {![dict exists $nodes $node]} { error "loopdeck: the clamp start needs $node in -ic" }
            dict set levels $node [dict get $nodes $node]
        }
        append loop "\n* clamp start\n[clamp_lines $levels]"
    }
    if {[dict size [dict get $o supplies]] > 0} {
        if {!$clamped} { error "loopdeck: split supplies need the clamped core" }
        set loop [split_supplies $loop [dict get $o supplies]]
    }
    set ic ".ic"
    dict for {node level} $nodes { append ic " v($node)=$level" }

    set control ""
    if {[dict get $o control]} {
        set control ".control\nrun\n[bench::stop_lines time]\nrusage time traniter tranpoints\n"
        append control "wrdata [dict get $o wrdata] [vectors $p0 $n0]\nquit\n.endc"
    }

    set code [dict get $o band]
    set enable [dict get $o enable]
    # a template of its own fills the loop's keys and those of fill
    return [bench::fill [dict get $o template] [dict merge [dict create \
        osc        [dict get $o osc] \
        div        [dict get $o div] \
        pump       [dict get $o pump] \
        header     [dict get $o header] \
        netlist    [dict get $o netlist] \
        includes   [join [lmap path $includes {string cat ".include " $path}] \n] \
        kit        [bench::kit_text $bench_cells [dict get $o netlist]] \
        band0      [expr {$code & 1 ? "{vdd}" : "0"}] \
        band1      [expr {$code & 2 ? "{vdd}" : "0"}] \
        band2      [expr {$code & 4 ? "{vdd}" : "0"}] \
        enable     $enable \
        enable_end [expr {[bench::spice_value $enable] + 20e-12}] \
        refdelay   [dict get $o refdelay] \
        refsource  [dict get $o refsource] \
        loop       $loop \
        ic         $ic \
        p0         $p0 \
        n0         $n0 \
        stop       [dict get $o stop] \
        step       [dict get $o step] \
        control    $control] [dict get $o fill]]]
}

# value of a SPICE number with a scale suffix, as callers of the deck writer read it
interp alias {} loopdeck::spice_value {} bench::spice_value

# vectors of the loop waveform file, in the order ref fb vctrl vbp ring supply
proc loopdeck::vectors {{p0 xcore.p0} {n0 xcore.n0}} {
    return "v(ref) v(fb) v(vctrl) v(vbp) v($p0)-v($n0) i(vdd)"
}

# ---- Command line -------------------------------------------------------------------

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
    bench::write_text $out [loopdeck::deck {*}$options]
}
