* afmatch stage probe: NAND2xp5 stage 5 of a chain, real and lumped load, real and driver-waveform input
.include "{models}"
.include "{netlist}"
.temp {temp}
vdd vdd 0 {vdd}

* chain driven at req_in, stage 5 loaded by stage 6
vina a0 0 {chain_input}
xa1 0 vdd a0 vdd a1 {cell}
xa2 0 vdd a1 vdd a2 {cell}
xa3 0 vdd a2 vdd a3 {cell}
xa4 0 vdd a3 vdd a4 {cell}
xa5 0 vdd a4 vdd a5 {cell}
xa6 0 vdd a5 vdd a6 {cell}

* the same chain, stage 5 loaded by the library's pin capacitance
vinb b0 0 {chain_input}
xb1 0 vdd b0 vdd b1 {cell}
xb2 0 vdd b1 vdd b2 {cell}
xb3 0 vdd b2 vdd b3 {cell}
xb4 0 vdd b3 vdd b4 {cell}
xb5 0 vdd b4 vdd b5 {cell}
cb b5 0 {load}f

* stage 5 driven by the driver waveform at the chain's slew, loaded by stage 6
vinc c4 0 {stage_input}
xc5 0 vdd c4 vdd c5 {cell}
xc6 0 vdd c5 vdd c6 {cell}

* the same, loaded by the pin capacitance, as the tables are characterised
vind d4 0 {stage_input}
xd5 0 vdd d4 vdd d5 {cell}
cd d5 0 {load}f

.control
set num_threads=1
tran 0.1p 300p
meas tran tin when v(a4)={input_mid} rise=1
meas tran tout when v(a5)={output_mid} fall=1
meas tran low when v(a4)={low} rise=1
meas tran high when v(a4)={high} rise=1
let delay = tout - tin
let slew = high - low
echo POINT 0 $&delay $&slew
meas tran tin when v(b4)={input_mid} rise=1
meas tran tout when v(b5)={output_mid} fall=1
meas tran low when v(b4)={low} rise=1
meas tran high when v(b4)={high} rise=1
let delay = tout - tin
let slew = high - low
echo POINT 1 $&delay $&slew
meas tran tin when v(c4)={input_mid} rise=1
meas tran tout when v(c5)={output_mid} fall=1
meas tran low when v(c4)={low} rise=1
meas tran high when v(c4)={high} rise=1
let delay = tout - tin
let slew = high - low
echo POINT 2 $&delay $&slew
meas tran tin when v(d4)={input_mid} rise=1
meas tran tout when v(d5)={output_mid} fall=1
meas tran low when v(d4)={low} rise=1
meas tran high when v(d4)={high} rise=1
let delay = tout - tin
let slew = high - low
echo POINT 3 $&delay $&slew
quit
.endc
.end
