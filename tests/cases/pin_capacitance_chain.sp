* afmatch pin capacitance: {cell} chain on pin {pin}, stage 3 loaded by stage 4 and a twin of stage 3 by a capacitor
.include "{models}"
.include "{netlist}"
.temp {temp}
.param load={first_load}

vdd vdd 0 {vdd}
vin a0 0 pwl({input})

* chain, the other input tied to vdd
x1 0 vdd {in0} a1 {cell}
x2 0 vdd {in1} a2 {cell}
x3 0 vdd {in2} a3 {cell}
x4 0 vdd {in3} a4 {cell}
x5 0 vdd {in4} a5 {cell}

* The twin hangs on a2 beside stage 3, so that both see one input edge. Stage 2 then drives two pins, which
* shapes that edge for both alike.
xt 0 vdd {in2} t3 {cell}
ct t3 0 {{load}}

.control
set num_threads=1
foreach value {loads}
  alterparam load=$value
  reset
  tran {step} {stop}

  * stage 4 input rising
  meas tran rise_in when v(a2)={mid} fall=1
  meas tran rise_real when v(a3)={mid} rise=1
  meas tran rise_twin when v(t3)={mid} rise=1

  * stage 4 input falling
  meas tran fall_in when v(a2)={mid} rise=1
  meas tran fall_real when v(a3)={mid} fall=1
  meas tran fall_twin when v(t3)={mid} fall=1

  echo POINT $value $&rise_in $&rise_real $&rise_twin $&fall_in $&fall_real $&fall_twin
  destroy all
end
quit
.endc
.end
