# ============================================================================
# constraint.sdc                Timing constraints of trim_search
# ============================================================================

set period 20.0
create_clock -name clk -period $period [get_ports clk]

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# The tester drives the inputs and firmware reads the outputs, neither in
# step with clk. The strobes, test_mode, code_load and rst_n enter through
# synchronisers, code_in is held for four clocks after code_load, and the
# outputs are registers read long after they settle. Each port path is
# therefore bounded to half a period, clock latency aside, and has no hold
# check. The zero delays only tie the ports to clk.
set_input_delay  0 -clock clk $inputs
set_output_delay 0 -clock clk $outputs
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from $inputs
set_max_delay -ignore_clock_latency [expr {$period / 2}] -to $outputs
set_false_path -hold -from $inputs
set_false_path -hold -to $outputs
