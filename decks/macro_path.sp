* afmatch macro path: {macro} with {state} at {corner} {vdd} V, {slew} ps input, {load} fF load
.include "{models}"
{includes}
.temp {temp}

vdd VDD 0 {vdd}
vss VSS 0 0
{sources}
xmacro {ports} {macro}
cload req_out 0 {load}f

.control
set num_threads=1
tran {step} {stop}
meas tran in_rise when v(req_in)={input_rise} rise=1
meas tran out_first when v(req_out)={output_first} {first_edge}=1
meas tran in_fall when v(req_in)={input_fall} fall=1
meas tran out_second when v(req_out)={output_second} {second_edge}=1
echo POINT 0 $&in_rise $&out_first $&in_fall $&out_second
quit
.endc
.end
