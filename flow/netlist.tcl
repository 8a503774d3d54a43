# every placed cell, fill, tap and decap too, for the transistor netlist
read_db $env(FLOW_RESULTS)/6_final.odb
write_verilog $env(FLOW_WORK)/kf_tune.routed.v
