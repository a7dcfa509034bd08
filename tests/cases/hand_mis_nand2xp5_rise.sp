* NAND2xp5_ASAP7_75t_R, A from a NAND2xp5 chain stage and B from the kit's driver waveform, both rising, Y falling,
* into 1.44 fF at tt 0.70 V 25 C. The test fills in the kit's tt model file, the runtime netlist copy and both PWL
* sources.
.include "{models}"
.include "{netlist}"
.temp 25

vdd vdd 0 0.7
vss vss 0 0

* Sampled falling stage-4 edge into the chain stage, whose output is the request pin
vprior prior 0 pwl({prior})
xstage vss vdd prior vdd req NAND2xp5_ASAP7_75t_R

* PreDriver20.5:rise at slew 20 ps on the join pin
vjoin join 0 pwl({join})
xgate vss vdd req join out NAND2xp5_ASAP7_75t_R
cload out 0 1.44f

.tran 0.1p 250p

* 50% crossings of both inputs and of the output
.meas tran treq when v(req)=0.35 rise=1
.meas tran tjoin when v(join)=0.35 rise=1
.meas tran tout when v(out)=0.35 fall=1

.end
