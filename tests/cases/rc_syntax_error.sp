* resistor and capacitor, with a resistor line that has one value too many
v1 in 0 pulse(0 0.7 10p 10p 10p 100p 200p)
r1 in out 1k 2k 3k
c1 out 0 1f

.control
set num_threads=1
tran 0.1p 50p
meas tran tin when v(in)=0.35 rise=1
meas tran tout when v(out)=0.35 rise=1
echo POINT 0 $&tin $&tout
quit
.endc
.end
