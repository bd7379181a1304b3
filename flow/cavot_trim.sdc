# Cavot trim search constraints

set ref_period_ns 32.0
set vco_period_ns 1.4
if {[info exists ::env(VCO_PERIOD_NS)]} {
    set vco_period_ns $::env(VCO_PERIOD_NS)
}

# define the clocks
create_clock -name clk_ref -period $ref_period_ns [get_ports CLK_REF]
create_clock -name vco_clk -period $vco_period_ns [get_ports VCO_CLK]

# The tree builder crashes on a clock generated at a register output, so the
# divided clock is declared once the tree is built. Until then the counter is
# untimed and its clock net is buffered as data. Once it is declared, OpenSTA
# launches the divider's feedback from vco_div4 at the top bit's output. That
# launch carries the VCO_CLK edge and the clock-to-output delay of a register
# path, and vco_clk captures it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set divider_pin [get_pins -of_objects [get_cells divider*1*] -filter "direction == output"]
    if {[llength $divider_pin] != 1} {
        error "cavot_trim.sdc: no single output of the divider's top bit"
    }
    create_generated_clock -name vco_div4 -source [get_ports VCO_CLK] -master_clock vco_clk \
        -divide_by 4 $divider_pin
}

# Every crossing passes a synchroniser or is sampled by the search sequence, so
# each is bounded by a maximum delay instead of a clock group and has no hold check.
set vco_clocks [get_clocks vco_*]
set_max_delay -ignore_clock_latency $vco_period_ns -from [get_clocks clk_ref] -to $vco_clocks
set_max_delay -ignore_clock_latency $ref_period_ns -from $vco_clocks -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to $vco_clocks
set_false_path -hold -from $vco_clocks -to [get_clocks clk_ref]

# The count clear must be released within one VCO/4 period, before the
# synchronised window reaches the counter.
set_max_delay -ignore_clock_latency [expr {4.0 * $vco_period_ns}] \
    -from [get_cells count_clear*] -to $vco_clocks

# Reset is released without a VCO synchroniser. A divider flop that goes
# metastable then only moves the divider's phase, and the window synchroniser
# and the counter hold zero at D, so the release need only arrive within a
# reference period.
set_max_delay -ignore_clock_latency $ref_period_ns -from [get_cells reset_sync*] -to $vco_clocks

# set margins and derate
set_clock_uncertainty 0.1 [all_clocks]
set_input_transition 0.2 [get_ports {CLK_REF VCO_CLK}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constrain the other ports
set data_inputs [get_ports {RST_N START}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay [expr {0.2 * $ref_period_ns}] -clock clk_ref $data_inputs
set_output_delay [expr {0.2 * $ref_period_ns}] -clock clk_ref [all_outputs]
set_load 0.02 [all_outputs]
