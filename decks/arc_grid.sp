* afmatch arc grid: {cell} {related} {edge} with {state} at {corner} {vdd} V
.include "{models}"
.include "{netlist}"
.temp {temp}
.param vdd={vdd} load={load} {wave_params}

vdd vdd 0 {{vdd}}
vss vss 0 0
{sources}
xdut {ports} {cell}
cload {output} 0 {{load}}

.control
set num_threads=1
{points}
quit
.endc
.end
