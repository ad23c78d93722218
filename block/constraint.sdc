# al_tmr_reg: one clock, 10 ns; inputs and outputs budgeted at 20% of the period.
current_design al_tmr_reg
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set non_clk_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $non_clk_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]
