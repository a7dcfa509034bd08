* resistor and capacitor, with a capacitor line that has no value
v1 in 0 pulse(0 0.7 10p 10p 10p 100p 200p)
r1 in out 1k
c1 out 0

.control
set num_threads=1
tran 0.1p 50p
meas tran tin when v(in)=0.35 rise=1
meas tran tout when v(out)=0.35 rise=1
echo POINT 0 $&tin $&tout
quit
.endc
.end
