{alter_wave}
reset
stop when v(stage4) {last_sense} {last_level} when v(stage5) {stop_sense} {stop_level} when v(stage6) {load_sense} {load_level}
tran {step} {limit}
meas tran tin when v(req_in)={input_mid} {input_edge}=1
meas tran tout when v(stage4)={stage_mid} {stage_edge}=1
meas tran charge integ i(vin) from=0 to=tin
let tend = time[length(time) - 1]
let s5end = v(stage5)[length(time) - 1]
let s6end = v(stage6)[length(time) - 1]
{level_meas}
echo POINT {i} $&tin $&tout $&charge $&tend $&s5end $&s6end {level_values}
delete all
destroy all
