current_design kf_tune

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 16 [current_design]

# en, start, track and rst_n change only while clk is high, so within half a period of its rising edge
set synchronous_inputs [get_ports {en start track rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $synchronous_inputs
set_input_delay -clock clk -max [expr {$period / 2}] $synchronous_inputs
set_input_delay -clock clk -min 0 $synchronous_inputs

# replica clock from the slicer, asynchronous and taken by the synchroniser
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports repl_clk]
set_input_delay -clock clk 0 [get_ports repl_clk]
set_false_path -from [get_ports repl_clk]

# code and trim drive the rail DAC's switch tree and the trim decoder, held between steps
set analog_outputs [get_ports {code[*] trim[*]}]
set_load 0.05 $analog_outputs
set_output_delay -clock clk 0 $analog_outputs

# repl_en, busy, done and err go to the replica and to the receiver's controller, which samples them on the next rising edge
set control_outputs [get_ports {repl_en busy done err}]
set_load 0.01 $control_outputs
set_output_delay -clock clk [expr {$period / 4}] $control_outputs
