# ----------------------------------------------------------------------------
# timing.tcl  routed pll_ctrl timed at one corner
# ----------------------------------------------------------------------------

# ---- Design and corner -------------------------------------------------------

foreach library $::env(TIMING_LIBERTY) {
    read_liberty $library
}
read_db $::env(TIMING_DATABASE)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# ---- Parasitics --------------------------------------------------------------

extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# ---- Derates and checks ------------------------------------------------------

# The SDC sets the same derates. They are set again here so that the
# figures keep the 5 % even if the SDC is changed.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -group_path_count 1 -digits 2
report_checks -path_delay min -group_path_count 1 -digits 2

# ---- Figures -----------------------------------------------------------------

# Fillers, decaps and taps carry no logic and are left out of the count.
set cells 0
set area  0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} continue
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells $cells area [format %.2f $area]"

puts "corner $::env(TIMING_CORNER)"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
