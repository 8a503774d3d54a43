* kf_tune in Icarus, driving the fixture's logic nodes while the search runs
* the search's transient solves with KLU, about 1.5 times faster than SPARSE on the extracted core,
* while the main circuit keeps the default solver for its .noise
* on the twelve-device pfet stacks KLU took four times SPARSE's Newton iterations at the default abstol
* (12 us of the search at tt, 36,340 against 9,268), and 10 pA serves currents of a microampere
.option klu abstol=1e-11
aslicer [repl_clk] [repl_clk_logic] slicer
atune [repl_clk_logic] [code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ trim1_logic trim0_logic repl_en_logic busy_logic done_logic err_logic] tune
adrive [code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ trim1_logic trim0_logic repl_en_logic busy_logic done_logic err_logic]
+ [code5logic code4logic code3logic code2logic code1logic code0logic
+ trim1logic trim0logic replicalogic busy done err] drive
.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2}
* an output delay above the largest time step lets each output through without cutting the step,
* which the Icarus simulation, already past that time, could not follow
.model tune d_cosim simulation="ivlng" sim_args=["kf_tune_cosim"] delay=30n
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
