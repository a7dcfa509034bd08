* afmatch shifted runs: {circuit}, {purpose} at {corner} {vdd} V, {input} at {slew} ps
.include "{models}"
.include "{netlist}"
.temp {temp}
.param shiftn=0 shiftp=0 dl=0
.options klu
.nodeset {nodeset}

vdd vdd 0 {vdd}
vss vss 0 0
vin {input} 0 pwl({pwl})
{sources}
{instances}

.control
set num_threads=1
set vthn_list = ( {shiftn} )
set vthp_list = ( {shiftp} )
set l_list = ( {dl} )
let index = 1
while index <= {count}
  set value = $vthn_list[$&index]
  alterparam shiftn=$value
  set value = $vthp_list[$&index]
  alterparam shiftp=$value
  set value = $l_list[$&index]
  alterparam dl=$value
  reset
  tran {step} {limit}
  meas tran tin_rise when v({input})={input_mid} rise=1
  meas tran tout_rise when v({output})={output_mid} {out_rise}=1
  meas tran tin_fall when v({input})={input_mid} fall=1
  meas tran tout_fall when v({output})={output_mid} {out_fall}=1 td={second}
  meas tran vheld find v({output}) at={second}
  let vend = v({output})[length(v({output})) - 1]
  echo POINT $&index $&tin_rise $&tout_rise $&tin_fall $&tout_fall $&vheld $&vend
  destroy all
  let index = index + 1
end
quit
.endc
.end
