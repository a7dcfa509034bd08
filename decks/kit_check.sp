* afmatch kit check: {cell} with both inputs high and both low, {corner} {vdd} V
.include "{models}"
.include "{netlist}"
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
xlow {low_ports} {cell}
xhigh {high_ports} {cell}

.control
set num_threads=1
op
echo POINT 0 $&v(out_low) $&v(out_high)
quit
.endc
.end
