* NAND2xp5_ASAP7_75t_R with A high and B rising, tt 0.70 V 25 C
.include "{models}"
.include "{netlist}"
.temp 25

vdd vdd 0 0.7
va a 0 0.7
vb b 0 pwl(0 0 10p 0 30p 0.7)
xdut 0 vdd a b y NAND2xp5_ASAP7_75t_R
cload y 0 1f

.control
set num_threads=1
tran 0.5p 100p
meas tran tout when v(y)=0.35 fall=1
echo POINT 0 $&tout
quit
.endc
.end
