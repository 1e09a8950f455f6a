#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# preset.tcl  vctrl preset against the tuning window at a corner
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. scripts blocks.tcl]
bench::init preset

# ---- Window and preset ---------------------------------------------------------

lassign [bench::window] low high table
lassign [blocks::preset] preset tap
set share [expr {100.0 * ($preset - $low) / ($high - $low)}]
bench::note "preset: [format %.4f $preset] V through [format %.0f $tap] Ohm, [format %.1f $share] % up the window"

# ---- Figures ---------------------------------------------------------------------------

bench::report [dict create \
    window_low_v     $low \
    window_high_v    $high \
    preset_v         [format %.4f $preset] \
    preset_share_pct [format %.1f $share] \
    tap_kohm         [format %.4g [expr {$tap / 1e3}]] \
    cpu_s            [bench::cpu_seconds]]
