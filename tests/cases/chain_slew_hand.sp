* afmatch test: six {cell} stages on pin A at fan-out one, a straight 25 ps ramp up and later down at the input
.include "{models}"
.include "{netlist}"
.temp 25
vdd vdd 0 0.7
vin s0 0 pwl(0 0 20p 0 51.25p 0.7 300p 0.7 331.25p 0)
x1 0 vdd s0 vdd s1 {cell}
x2 0 vdd s1 vdd s2 {cell}
x3 0 vdd s2 vdd s3 {cell}
x4 0 vdd s3 vdd s4 {cell}
x5 0 vdd s4 vdd s5 {cell}
x6 0 vdd s5 vdd s6 {cell}

.control
set num_threads=1
tran 0.1p 600p
meas tran rise_low when v(s4)=0.07 rise=1
meas tran rise_high when v(s4)=0.63 rise=1
meas tran fall_high when v(s4)=0.63 fall=1
meas tran fall_low when v(s4)=0.07 fall=1
echo POINT 0 $&rise_low $&rise_high $&fall_high $&fall_low
quit
.endc
.end
