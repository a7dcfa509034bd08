* NAND2xp5_ASAP7_75t_R, A rising with B high, Y falling, slew 20 ps into 2.88 fF, tt 0.70 V 25 C
* The test fills in the kit's tt model file and the runtime netlist copy.
.include "{models}"
.include "{netlist}"
.temp 25

vdd vdd 0 0.7
vb b 0 0.7

* PreDriver20.5:rise at slew 20 ps, from the kit header's table, starting at 20 ps
va a 0 pwl(0 0
+ 20p 0
+ 21.5p 0.021
+ 22.5p 0.07
+ 23.375p 0.1111208
+ 24.375p 0.1548897
+ 25.375p 0.1955618
+ 26.375p 0.2334591
+ 27.375p 0.26887
+ 28.5p 0.3060561
+ 30.75p 0.3732421
+ 32p 0.407071
+ 33.25p 0.4388048
+ 36p 0.5025181
+ 39p 0.5645885
+ 42.5p 0.63
+ 44.875p 0.6712881
+ 46.625p 0.7)

xdut 0 vdd a b y NAND2xp5_ASAP7_75t_R
cload y 0 2.88f

.tran 0.1p 300p

* Delay 50% to 50%, fall transition 90% to 10%, and the charge drawn from the A source until A crosses 0.35 V,
* at 29.9716 ps by linear interpolation between the PWL points at 28.5 ps and 30.75 ps
.meas tran delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
.meas tran transition trig v(y) val=0.63 fall=1 targ v(y) val=0.07 fall=1
.meas tran charge integ i(va) from=0 to=29.9716p

.end
