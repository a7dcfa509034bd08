# The variables are set by the run script that sources this file (afmatch/sta.py).

foreach library $libraries {
    read_liberty $library
}
read_verilog $verilog
link_design $top

set_cmd_units -time ps -capacitance fF
set_input_transition $input_slew [get_ports $input_port]
set_load $load [get_ports $output_port]

foreach edge {rise fall} {
    puts "afmatch: checks $edge"
    report_checks -unconstrained -${edge}_from [get_ports $input_port] -to [get_ports $output_port] \
        -digits 4 -fields {slew cap input_pins}
}

foreach stage $stages {
    lassign $stage instance from_pin to_pin
    puts "afmatch: dcalc $instance $from_pin $to_pin"
    report_dcalc -from $instance/$from_pin -to $instance/$to_pin -max -digits 4
}

if {$path_spice ne ""} {
    lassign $path_spice folder subckt_file model_file
    foreach edge {rise fall} {
        puts "afmatch: path_spice $edge"
        file mkdir $folder/$edge
        write_path_spice -path_args [list -unconstrained -${edge}_from [get_ports $input_port] -to [get_ports $output_port]] \
            -spice_file $folder/$edge/path -lib_subckt_file $subckt_file -model_file $model_file \
            -power VDD -ground VSS -simulator ngspice
    }
}
puts "afmatch: end"
