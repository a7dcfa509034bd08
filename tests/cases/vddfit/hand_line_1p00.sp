* A 20-stage NAND2xp5_ASAP7_75t_R line at tt 1.00 V and 25 C with every instance written out, apart from afmatch's macro and deck code
.include "{models}"
.include "{cell}"
.temp 25

vdd vdd 0 1.0
vss vss 0 0
* linear ramps, 20 ps from 10% to 90%, rising and then falling
vin n0 0 pwl(0 0 10p 0 35p 1.0 300p 1.0 325p 0)
x1 vss vdd n0 vdd n1 NAND2xp5_ASAP7_75t_R
x2 vss vdd n1 vdd n2 NAND2xp5_ASAP7_75t_R
x3 vss vdd n2 vdd n3 NAND2xp5_ASAP7_75t_R
x4 vss vdd n3 vdd n4 NAND2xp5_ASAP7_75t_R
x5 vss vdd n4 vdd n5 NAND2xp5_ASAP7_75t_R
x6 vss vdd n5 vdd n6 NAND2xp5_ASAP7_75t_R
x7 vss vdd n6 vdd n7 NAND2xp5_ASAP7_75t_R
x8 vss vdd n7 vdd n8 NAND2xp5_ASAP7_75t_R
x9 vss vdd n8 vdd n9 NAND2xp5_ASAP7_75t_R
x10 vss vdd n9 vdd n10 NAND2xp5_ASAP7_75t_R
x11 vss vdd n10 vdd n11 NAND2xp5_ASAP7_75t_R
x12 vss vdd n11 vdd n12 NAND2xp5_ASAP7_75t_R
x13 vss vdd n12 vdd n13 NAND2xp5_ASAP7_75t_R
x14 vss vdd n13 vdd n14 NAND2xp5_ASAP7_75t_R
x15 vss vdd n14 vdd n15 NAND2xp5_ASAP7_75t_R
x16 vss vdd n15 vdd n16 NAND2xp5_ASAP7_75t_R
x17 vss vdd n16 vdd n17 NAND2xp5_ASAP7_75t_R
x18 vss vdd n17 vdd n18 NAND2xp5_ASAP7_75t_R
x19 vss vdd n18 vdd n19 NAND2xp5_ASAP7_75t_R
x20 vss vdd n19 vdd n20 NAND2xp5_ASAP7_75t_R
x21 vss vdd n20 vdd out NAND2xp5_ASAP7_75t_R
cout out 0 0.72f

.control
set num_threads=1
tran 0.5p 600p
meas tran tin when v(n0)=0.5 rise=1
meas tran t9 when v(n9)=0.5 fall=1
meas tran t10 when v(n10)=0.5 rise=1
meas tran t11 when v(n11)=0.5 fall=1
meas tran t20 when v(n20)=0.5 rise=1
meas tran t1 when v(n1)=0.5 fall=1
meas tran t19 when v(n19)=0.5 fall=1
meas tran fin when v(n0)=0.5 fall=1
meas tran f1 when v(n1)=0.5 rise=1
meas tran f19 when v(n19)=0.5 rise=1
meas tran f20 when v(n20)=0.5 fall=1
echo POINT $&tin $&t9 $&t10 $&t11 $&t20 $&t1 $&t19 $&fin $&f1 $&f19 $&f20
quit
.endc
.end
