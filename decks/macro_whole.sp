* afmatch whole macro: {macro}, req_in {edge} at {corner} {vdd} V
.include "{models}"
.include "{netlist}"
.temp {temp}
.param vdd={vdd} load={load} {wave_params}

vdd vdd 0 {{vdd}}
vss vss 0 0
vin req_in 0 pwl({pwl})
{sources}
xmacro {ports} {macro}
cload req_out 0 {{load}}

.control
set num_threads=1
{points}
quit
.endc
.end
