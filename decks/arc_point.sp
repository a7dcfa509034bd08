alterparam load={load}
{alter_wave}
reset
stop when v({output}) {stop_sense} {stop_level}
tran {step} {limit}
meas tran tin when v({related})={input_mid} {input_edge}=1
meas tran tout when v({output})={output_mid} {output_edge}=1
meas tran tlow when v({output})={output_low} {output_edge}=1
meas tran thigh when v({output})={output_high} {output_edge}=1
meas tran charge integ i(v{related}) from=0 to=tin
let tend = time[length(time) - 1]
echo POINT {i} {j} $&tin $&tout $&tlow $&thigh $&charge $&tend
delete all
destroy all
