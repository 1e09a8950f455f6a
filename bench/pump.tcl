#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pump.tcl  charge pump currents, match and offset at one corner
# ----------------------------------------------------------------------------
# Usage: tclsh bench/pump.tcl ?RUN_DIR?   (RUN_DIR defaults to $SIGNOFF_DIR)

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        puts stderr "pump: $name is unset or unreadable"
        exit 2
    }
}
if {$argc > 0} {
    set run [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set run $env(SIGNOFF_DIR)
} else {
    puts stderr "pump: give a run folder or set SIGNOFF_DIR"
    exit 2
}
set run [file normalize $run]
file mkdir $run

# ---- settings ---------------------------------------------------------------

set pump_p_fins 16
set period      4e-9
set width       40e-12
set cycles      3
set tstop       [expr {$cycles * $period}]

# ---- shared deck text -------------------------------------------------------

proc head {title} {
    global env
    set header  [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    return "* $title\n.include $header\n.include $netlist\n.option method=trap\n"
}

# Each pump input comes from an inverter sized as the detector's output stage
# (2 fins), so the pump sees that source impedance and its edges. The kit
# inverters that the netlist carries are used ahead of it to shape the edges.
proc drive {tag node input} {
    set text ""
    append text "N${tag}_n $node $input vss vss nmos_lvt l=20n nfin=2\n"
    append text "N${tag}_p $node $input vdd vdd pmos_lvt l=20n nfin=2\n"
    append text "Cw_$node $node vss 0.15f\n"
    return $text
}

# A pump whose inputs sit at the given levels (1 = asserted).
proc static_pump {tag up dn fins supply} {
    set text ""
    append text [drive ${tag}_u  ${tag}_up  [expr {$up ? "lo" : "hi"}]]
    append text [drive ${tag}_ub ${tag}_upb [expr {$up ? "hi" : "lo"}]]
    append text [drive ${tag}_d  ${tag}_dn  [expr {$dn ? "lo" : "hi"}]]
    append text [drive ${tag}_db ${tag}_dnb [expr {$dn ? "hi" : "lo"}]]
    append text "x$tag ${tag}_up ${tag}_upb ${tag}_dn ${tag}_dnb ${tag}_out vbn $supply vss charge_pump fins=$fins\n"
    append text "vm_$tag ${tag}_out vctrl 0\n"
    return $text
}

proc simulate {deck name} {
    global run root
    set path [file join $run $name.sp]
    set f [open $path w]
    puts $f $deck
    close $f
    if {[catch {exec ngspice -b $path >& [file join $run $name.log]} message]} {
        puts stderr "pump: ngspice failed on $name: $message"
        exit 1
    }
    set log [read [set f [open [file join $run $name.log]]]][close $f]
    if {[regexp -nocase {\m(error|failed|aborted|too small)\M} $log match]} {
        puts stderr "pump: $name log reports '$match'"
        exit 1
    }
}
if {![info exists env(SPICE_USERINIT_DIR)]} {
    set env(SPICE_USERINIT_DIR) [file join $root build netlist]
}

# ---- dc: currents against vctrl with vbn from the replica bias -------------

set deck [head "charge pump dc"]
append deck "vss vss 0 0\nvdd vdd 0 {vdd}\nvddp vddp 0 {vdd}\nvhi hi 0 {vdd}\nvlo lo 0 0\n"
append deck "vctrl vctrl 0 0.4\nxbias vctrl vbn vbp lo vdd vss replica_bias\n"
append deck [static_pump idle_i 0 0 1 vddp]
append deck [static_pump up_i   1 0 1 vdd]
append deck [static_pump dn_i   0 1 1 vdd]
append deck [static_pump idle_p 0 0 $pump_p_fins vddp]
append deck [static_pump up_p   1 0 $pump_p_fins vdd]
append deck [static_pump dn_p   0 1 $pump_p_fins vdd]
append deck ".nodeset v(vbn)=0.45 v(vbp)=0.4\n"
append deck ".control\ndc vctrl 0 0.6 0.0125\nlet supply = -i(vddp) * v(vddp)\n"
append deck "wrdata [file join $run pump_dc.txt] i(vm_idle_i) i(vm_up_i) i(vm_dn_i) i(vm_up_p) i(vm_dn_p)"
append deck " v(vbn) v(xidle_i.mirror) supply v(vbp)\n.endc\n.end\n"
simulate $deck pump_dc

# ---- transient: equal UP and DN pulses at lock -----------------------------

# The lock point is taken as the middle of the span where the replica holds vbp
# on vctrl, until the ring bench reports the real one.
if {[catch {exec python3 [file join $root model pump.py] middle [file join $run pump_dc.txt]} vctrl_tran]} {
    puts stderr $vctrl_tran
    exit 1
}

set deck [head "charge pump offset with equal pulses"]
append deck "vss vss 0 0\nvdd vdd 0 {vdd}\nvlo lo 0 0\n"
append deck "vctrl vctrl 0 $vctrl_tran\nxbias vctrl vbn vbp lo vdd vss replica_bias\n"
set rise 15e-12
set begin 1e-9
append deck "vpulse pulse 0 pulse(0 {vdd} $begin $rise $rise [expr {$width - $rise}] $period)\n"
append deck "vpulseb pulseb 0 pulse({vdd} 0 $begin $rise $rise [expr {$width - $rise}] $period)\n"
foreach {name input} {up pulse upb pulseb dn pulse dnb pulseb} {
    append deck "x${name}_1 vss vdd $input ${name}_1 INVxp33_ASAP7_75t_R\n"
    append deck "x${name}_2 vss vdd ${name}_1 ${name}_2 INVxp33_ASAP7_75t_R\n"
    append deck [drive ${name}_3 $name ${name}_2]
}
append deck "xpump_i up upb dn dnb out_i vbn vdd vss charge_pump fins=1\nvm_i out_i vctrl 0\n"
append deck "xpump_p up upb dn dnb out_p vbn vdd vss charge_pump fins=$pump_p_fins\nvm_p out_p vctrl 0\n"
append deck ".control\ntran 0.5p $tstop 0 1p\n"
append deck "wrdata [file join $run pump_tran.txt] i(vm_i) i(vm_p)\n.endc\n.end\n"
simulate $deck pump_tran

# ---- figures ----------------------------------------------------------------

if {[catch {exec python3 [file join $root model pump.py] report [file join $run pump_dc.txt] \
        [file join $run pump_tran.txt] $tstop $period $vctrl_tran} result]} {
    puts stderr $result
    exit 1
}
puts "header = $env(SIGNOFF_HEADER)"
puts "pump_p_fins = $pump_p_fins"
puts $result
