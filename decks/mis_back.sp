* afmatch MIS: {gate} {pair} with {sides}, request {req_edge} from a {chain_cell} stage, join {join_edge}, at {corner} {vdd} V
.include "{models}"
{includes}
.temp {temp}
.param vdd={vdd} load={load} {wave_params}

vdd vdd 0 {{vdd}}
vss vss 0 0
vprior prior 0 pwl({prior_pwl}) td={{prior_shift}}
xlast {last_ports} {chain_cell}
vjoin join 0 {join_source}
{sides_sources}
xgate {gate_ports} {gate_cell}
cload out 0 {{load}}

.control
set num_threads=1
{points}
quit
.endc
.end
