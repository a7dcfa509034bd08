alterparam load={load}
{alter_wave}
reset
stop when v(req_out) {stop_sense} {stop_level}
tran {step} {limit}
meas tran tin when v(req_in)={input_mid} {input_edge}=1
meas tran tout when v(req_out)={output_mid} {output_edge}=1
meas tran tlow when v(req_out)={output_low} {output_edge}=1
meas tran thigh when v(req_out)={output_high} {output_edge}=1
meas tran charge integ i(vin) from=0 to=tin
let tend = time[length(time) - 1]
{internal_meas}
echo POINT {i} {j} $&tin $&tout $&tlow $&thigh $&charge $&tend {internal_values}
delete all
destroy all
