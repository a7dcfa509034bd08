* afmatch front segment: stages 1 to 4 of {macro}, loaded by stages 5 and 6, req_in {edge} at {corner} {vdd} V
.include "{models}"
.include "{netlist}"
.temp {temp}
.param vdd={vdd} {wave_params}

vdd vdd 0 {{vdd}}
vss vss 0 0
vin req_in 0 pwl({pwl})
{stages}

.control
set num_threads=1
{points}
quit
.endc
.end
