* afmatch back segment: stage {length} of {macro} and its join gate with {state}, driven by a stage {prior} {edge} edge at {corner} {vdd} V
.include "{models}"
{includes}
.temp {temp}
.param vdd={vdd} load={load}

vdd vdd 0 {{vdd}}
vss vss 0 0
vin prior 0 pwl({pwl})
{sources}
xlast {last_ports} {chain_cell}
xjoin {join_ports} {join_cell}
cload req_out 0 {{load}}

.control
set num_threads=1
{points}
quit
.endc
.end
