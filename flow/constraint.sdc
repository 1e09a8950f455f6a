# ----------------------------------------------------------------------------
# constraint.sdc  pll_ctrl clocks and ports, in ps and fF
# ----------------------------------------------------------------------------

current_design pll_ctrl

set reference_period 4000
set feedback_period  4000
set port_budget      [expr {0.2 * $reference_period}]

# ---- Clocks ------------------------------------------------------------------

create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name fb_clk  -period $feedback_period  [get_ports fb_clk]

# The feedback count crosses into ref_clk as a Gray code through two
# flip-flops, and the fb domain leaves reset through its own release stage.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_clk]

set_clock_uncertainty 20 [all_clocks]

# The SDC is read again once the tree is built, and create_clock would
# otherwise leave both clocks ideal for the repair that follows.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- Ports -------------------------------------------------------------------

set data_inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set_input_delay  -clock ref_clk -max $port_budget $data_inputs
set_input_delay  -clock ref_clk -min 0            $data_inputs
set_output_delay -clock ref_clk -max $port_budget [all_outputs]
set_output_delay -clock ref_clk -min 0            [all_outputs]

# ---- Derates -----------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
