* afmatch test: four {cell} stages on pin A, B high, input rising
.include "{models}"
.include "{netlist}"
.temp 25
vdd vdd 0 0.7
vin s0 0 pwl(0 0 20p 0 35p 0.7)
x1 0 vdd s0 vdd s1 {cell}
x2 0 vdd s1 vdd s2 {cell}
x3 0 vdd s2 vdd s3 {cell}
x4 0 vdd s3 vdd s4 {cell}
cl s4 0 2f

.control
set num_threads=1
tran 0.5p 200p
meas tran tin when v(s0)=0.35 rise=1
meas tran tout when v(s4)=0.35 rise=1
echo POINT 0 $&tin $&tout
quit
.endc
.end
