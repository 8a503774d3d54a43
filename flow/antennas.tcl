read_db $env(FLOW_RESULTS)/6_final.odb
puts "antenna_violations = [check_antennas]"
