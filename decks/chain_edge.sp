* afmatch chain edge: {cell} chain on pin {pin} at fan-out one, input {edge} at {corner} {vdd} V
.include "{models}"
.include "{netlist}"
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
vin s0 0 pwl({pwl})
{stages}

.control
set num_threads=1
stop when v(s{last}) {stop_sense} {stop_level}
tran {step} {limit}
meas tran first_low when v(s{first})={first_low} {first_edge}=1
meas tran first_high when v(s{first})={first_high} {first_edge}=1
meas tran second_low when v(s{second})={second_low} {second_edge}=1
meas tran second_high when v(s{second})={second_high} {second_edge}=1
echo POINT 0 $&first_low $&first_high $&second_low $&second_high
quit
.endc
.end
