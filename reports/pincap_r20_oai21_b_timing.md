# Path delay and pin capacitance of afm_n20_xp5_b_oai21xp5_r

Written by `afmatch time tests/cases/pin_capacitance/r20_oai21_b.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| ss_0p63 | kit's shipped tables | rise | 342.92 | 322.67 | +6.27% | pass | `build/pincap_r20_oai21_b/timing/ss_0p63/shipped/run.tcl` | `build/runs/2216b0223650205fb63a` |
| ss_0p63 | kit's shipped tables | fall | 356.56 | 334.28 | +6.67% | pass | `build/pincap_r20_oai21_b/timing/ss_0p63/shipped/run.tcl` | `build/runs/c9180e16bc6324f70d94` |
| ss_0p63 | our kit-cell libraries | rise | 307.65 | 322.68 | -4.66% | pass | `build/pincap_r20_oai21_b/timing/ss_0p63/own/run.tcl` | `build/runs/63498f01a3aa8e53cf30` |
| ss_0p63 | our kit-cell libraries | fall | 319.71 | 334.24 | -4.35% | pass | `build/pincap_r20_oai21_b/timing/ss_0p63/own/run.tcl` | `build/runs/63498f01a3aa8e53cf30` |
| ss_0p63 | our macro library | rise | 322.58 | 322.68 | -0.03% | pass | `build/pincap_r20_oai21_b/timing/ss_0p63/macro/run.tcl` | `build/runs/63498f01a3aa8e53cf30` |
| ss_0p63 | our macro library | fall | 334.19 | 334.24 | -0.01% | pass | `build/pincap_r20_oai21_b/timing/ss_0p63/macro/run.tcl` | `build/runs/63498f01a3aa8e53cf30` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| ss_0p63 | req_in | rise | none (front segment) | 0.3096 | 0.3087 | +0.30% | pass | `build/runs/196ca14b7666890c40c0` |
| ss_0p63 | req_in | fall | none (front segment) | 0.3283 | 0.3271 | +0.37% | pass | `build/runs/0b8174019bf0255c323a` |
| ss_0p63 | join_a2 | rise | req_in=0 join_b=1 | 0.3604 | 0.3608 | -0.11% | pass | `build/runs/6f7822a764215ff6a9aa` |
| ss_0p63 | join_a2 | fall | req_in=0 join_b=1 | 0.3593 | 0.3602 | -0.23% | pass | `build/runs/4e4016990d29fda89831` |
| ss_0p63 | join_b | rise | req_in=0 join_a2=1 | 0.3879 | 0.3875 | +0.09% | pass | `build/runs/2738285c782e02ef213e` |
| ss_0p63 | join_b | rise | req_in=1 join_a2=0 | 0.3879 | 0.3881 | -0.06% | pass | `build/runs/df7b6baea1d5745c0815` |
| ss_0p63 | join_b | rise | req_in=1 join_a2=1 | 0.3879 | 0.3876 | +0.08% | pass | `build/runs/b0f201ce48e1f03038b5` |
| ss_0p63 | join_b | fall | req_in=0 join_a2=1 | 0.3909 | 0.3914 | -0.13% | pass | `build/runs/7bb76df3ea0b80eddf65` |
| ss_0p63 | join_b | fall | req_in=1 join_a2=0 | 0.3909 | 0.3914 | -0.12% | pass | `build/runs/c622b915fb4066dda978` |
| ss_0p63 | join_b | fall | req_in=1 join_a2=1 | 0.3909 | 0.3917 | -0.21% | pass | `build/runs/17e25a3c678134dc1411` |
