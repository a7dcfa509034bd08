* resistor and capacitor driven by a 0.7 V pulse, simulated with a fine step so that a run lasts about half a minute, so that it is surely live when its starter is killed
v1 in 0 pulse(0 0.7 10p 10p 10p 100p 200p)
r1 in out 1k
c1 out 0 1f

.control
set num_threads=1
tran 0.01p 90n
meas tran tin when v(in)=0.35 rise=1
meas tran tout when v(out)=0.35 rise=1
echo POINT 0 $&tin $&tout
quit
.endc
.end
