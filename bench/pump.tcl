#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pump.tcl  charge pump currents, match and offset at one corner
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]
bench::init pump

# ---- Settings ----------------------------------------------------------------

set period  4e-9
set width   40e-12
set rise    15e-12
set begin   1e-9
set cycles  3
set stop    [expr {$cycles * $period}]

set common [dict create \
    header  $bench::header \
    netlist $bench::netlist \
    driven  [bench::path bench decks pump_driven.sp] \
    pump_i  [bench::pump_fins pump_i] \
    pump_p  [bench::pump_fins pump_p]]
bench::note "pump_i fins [dict get $common pump_i], pump_p fins [dict get $common pump_p]"

# ---- DC currents against vctrl ---------------------------------------------------

set dc_wave [file join $bench::dir pump_dc.txt]
bench::ngspice pump_dc [bench::fill pump_dc [dict merge $common [dict create wave $dc_wave]]]

# ---- Offset with equal UP and DN pulses --------------------------------------------

# The offset is taken in the middle of the span where the replica holds vbp
# on vctrl.
set vctrl [dict get [bench::figures [bench::python pump middle $dc_wave] middle] vctrl]
set tran_wave [file join $bench::dir pump_tran.txt]
set deck [bench::fill pump_offset [dict merge $common [dict create \
    vctrl      $vctrl \
    begin      $begin \
    rise       $rise \
    high       [expr {$width - $rise}] \
    period     $period \
    stop       $stop \
    stop_lines [bench::stop_lines] \
    wave       $tran_wave]]]
bench::check_stop pump_tran [bench::ngspice pump_tran $deck] $stop

# ---- Figures ---------------------------------------------------------------------

set figures [bench::figures [bench::python pump report $dc_wave $tran_wave $stop $period $vctrl] report]
dict set figures pump_p_fins [dict get $common pump_p]
bench::report $figures
