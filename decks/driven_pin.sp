* afmatch driven pin: {driver} stage driving {dut} pin {pin} ({state}), pin {edge} at {corner} {vdd} V
.include "{models}"
{includes}
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
vin drive_in 0 pwl({pwl})
{sources}
xdriver {driver_ports} {driver}
{dut_instance}
cout {output} 0 {out_load}

.control
set num_threads=1
stop when v(pin) {stop_sense} {stop_level}
tran {step} {limit}
meas tran low when v(pin)={low} {edge}=1
meas tran high when v(pin)={high} {edge}=1
echo POINT 0 $&low $&high
quit
.endc
.end
