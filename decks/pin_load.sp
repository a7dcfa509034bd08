* afmatch pin load: {driver} driving pin {pin} of {target} and a twin driving a capacitor, pin {edge} at {corner} {vdd} V
.include "{models}"
{includes}
.temp {temp}
.param vdd={vdd} load={first_load}

vdd vdd 0 {{vdd}}
vss vss 0 0
vin drive_in 0 pwl({pwl})
{sources}
xdriver {driver_ports} {driver}
xtwin {twin_ports} {driver}
ctwin twin 0 {{load}}
{device}

.control
set num_threads=1
foreach value {loads}
  alterparam load=$value
  reset
  stop when v(pin) {stop_sense} {stop_level} when v(twin) {stop_sense} {stop_level}
  tran {step} {limit}
  meas tran tin when v(drive_in)={input_mid} {input_edge}=1
  meas tran treal when v(pin)={output_mid} {edge}=1
  meas tran ttwin when v(twin)={output_mid} {edge}=1
  echo POINT $value $&tin $&treal $&ttwin
  destroy all
end
quit
.endc
.end
