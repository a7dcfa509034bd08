* afmatch MIS views: {macro}, req_in {edge} and {join_pin} {join_edge} at {corner} {vdd} V
.include "{models}"
.include "{netlist}"
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
vin req_in 0 pwl({request_pwl})
vjoin {join_pin} 0 pwl({join_pwl})
{sources}
xmacro {ports} {macro}
cload req_out 0 {load}

.control
set num_threads=1
stop when time > {after} when v(req_out) {stop_sense} {stop_level}
tran {step} {limit}
meas tran tin when v(req_in)={mid} {edge}=1
meas tran tgate when v(xmacro.{gate_net})={mid} {gate_edge}=1
{join_meas}
meas tran tout when v(req_out)={output_mid} {output_edge}=LAST
let vend = v(req_out)[length(v(req_out)) - 1]
echo POINT 0 $&tin $&tgate $&tjoin $&tout $&vend
quit
.endc
.end
