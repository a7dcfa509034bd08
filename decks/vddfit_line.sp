* afmatch VDD sweep: {macro} at {corner} {vdd} V, req_in rising at {first} s and falling at {second} s
.include "{models}"
.include "{netlist}"
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
vin req_in 0 pwl({pwl})
{sources}
xmacro {ports} {macro}
cload req_out 0 {load}

.control
set num_threads=1
stop when time > {second} when v(xmacro.{last}) {stop_sense} {stop_level}
tran {step} {limit}
{meas}
meas tran vheld find v(xmacro.{last}) at={second}
let vend = v(xmacro.{last})[length(v(xmacro.{last})) - 1]
echo POINT {vdd} {values} $&vheld $&vend
quit
.endc
.end
