alterparam load={load}
reset
stop when v(req_out) {stop_sense} {stop_level}
tran {step} {limit}
meas tran tin when v(prior)={input_mid} {input_edge}=1
meas tran tout when v(req_out)={output_mid} {output_edge}=1
meas tran tlow when v(req_out)={output_low} {output_edge}=1
meas tran thigh when v(req_out)={output_high} {output_edge}=1
echo POINT {j} $&tin $&tout $&tlow $&thigh
delete all
destroy all
