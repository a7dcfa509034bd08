# The late and early views of one macro: OpenSTA's max and min arrivals at req_out with both inputs switching.
# The variables are set by the run script that sources this file (afmatch/sta.py).

read_liberty -max $late
read_liberty -min $early
read_verilog $verilog
link_design $top

set_cmd_units -time ps -capacitance fF
set_input_transition $request_slew [get_ports req_in]
set_input_transition $join_slew [get_ports $join_pin]
set_input_delay 0 [get_ports req_in]
set_input_delay $join_arrival [get_ports $join_pin]
set_load $load [get_ports req_out]

foreach kind {max min} {
    puts "afmatch: $kind"
    report_checks -unconstrained -path_delay $kind -${output_edge}_to [get_ports req_out] \
        -digits 4 -fields {slew input_pins}
}
puts "afmatch: end"
