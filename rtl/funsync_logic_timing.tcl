read_liberty $::env(LIBERTY)
read_verilog build/timing/funsync_logic.v
link_design funsync_logic
read_sdc rtl/funsync_logic.sdc

report_checks -path_delay max -fields {fanout} -digits 2
report_worst_slack -max -digits 2

# One line per endpoint, so the violating ones can be counted.
puts "ENDPOINTS"
report_checks -path_delay max -group_path_count 10000 -format end -digits 2
