# amrail_demo: one clock; a relaxed period so the flow has nothing to repair.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set non_clk_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $non_clk_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
# sign-off derates (spec.toml)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
