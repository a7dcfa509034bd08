alterparam load={load}
{alter_wave}
reset
{stop_when}
tran {step} {stop}
meas tran treq when v(req)={req_mid} {req_edge}=1
{join_meas}
{output_meas}
let vend = v(out)[length(v(out)) - 1]
echo POINT {index} $&treq {values} $&vend
delete all
destroy all
