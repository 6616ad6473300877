# ucx_counter_parity timing constraints. Every value is a spec key
# (spec/ucrux.tcl, ucx_counter_parity.*) with its source; verify/block sdc compares them.
current_design ucx_counter_parity

create_clock -name core_clock -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks core_clock]
set_input_delay 1.0 -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock core_clock [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.263 [current_design]
set_max_capacitance 0.18 [current_design]
