# Path delay of afm_n20_xp5_a_nand2xp5_r

Written by `afmatch time tests/cases/srbdhf/request.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p50 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p50 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p50 | our kit-cell libraries | rise | 437.67 | 461.45 | -5.15% | pass | `build/bench/timing/tt_0p50/own/run.tcl` | `build/runs/50e47935427577b8a08d` |
| tt_0p50 | our kit-cell libraries | fall | 439.73 | 457.41 | -3.87% | pass | `build/bench/timing/tt_0p50/own/run.tcl` | `build/runs/50e47935427577b8a08d` |
| tt_0p50 | our macro library | rise | 461.49 | 461.45 | +0.01% | pass | `build/bench/timing/tt_0p50/macro/run.tcl` | `build/runs/50e47935427577b8a08d` |
| tt_0p50 | our macro library | fall | 463.10 | 457.41 | +1.25% | pass | `build/bench/timing/tt_0p50/macro/run.tcl` | `build/runs/50e47935427577b8a08d` |
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 280.72 | 291.68 | -3.76% | pass | `build/bench/timing/tt_0p60/own/run.tcl` | `build/runs/e2d7ef6e99a411f273d9` |
| tt_0p60 | our kit-cell libraries | fall | 283.99 | 291.29 | -2.51% | pass | `build/bench/timing/tt_0p60/own/run.tcl` | `build/runs/e2d7ef6e99a411f273d9` |
| tt_0p60 | our macro library | rise | 291.58 | 291.68 | -0.03% | pass | `build/bench/timing/tt_0p60/macro/run.tcl` | `build/runs/e2d7ef6e99a411f273d9` |
| tt_0p60 | our macro library | fall | 294.43 | 291.29 | +1.08% | pass | `build/bench/timing/tt_0p60/macro/run.tcl` | `build/runs/e2d7ef6e99a411f273d9` |
| tt_0p70 | kit's shipped tables | rise | 227.33 | 219.38 | +3.62% | pass | `build/bench/timing/tt_0p70/shipped/run.tcl` | `build/runs/1c98451b0c6e1185c6af` |
| tt_0p70 | kit's shipped tables | fall | 231.74 | 222.74 | +4.04% | pass | `build/bench/timing/tt_0p70/shipped/run.tcl` | `build/runs/dfb585a1601cbe3c92a1` |
| tt_0p70 | our kit-cell libraries | rise | 214.00 | 219.38 | -2.45% | pass | `build/bench/timing/tt_0p70/own/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our kit-cell libraries | fall | 217.42 | 220.50 | -1.40% | pass | `build/bench/timing/tt_0p70/own/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our macro library | rise | 219.26 | 219.38 | -0.06% | pass | `build/bench/timing/tt_0p70/macro/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our macro library | fall | 222.53 | 220.50 | +0.92% | pass | `build/bench/timing/tt_0p70/macro/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p80 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p80 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p80 | our kit-cell libraries | rise | 178.18 | 181.13 | -1.63% | pass | `build/bench/timing/tt_0p80/own/run.tcl` | `build/runs/93349a2800231c0377c2` |
| tt_0p80 | our kit-cell libraries | fall | 181.63 | 183.11 | -0.81% | pass | `build/bench/timing/tt_0p80/own/run.tcl` | `build/runs/93349a2800231c0377c2` |
| tt_0p80 | our macro library | rise | 181.05 | 181.13 | -0.05% | pass | `build/bench/timing/tt_0p80/macro/run.tcl` | `build/runs/93349a2800231c0377c2` |
| tt_0p80 | our macro library | fall | 184.63 | 183.11 | +0.83% | pass | `build/bench/timing/tt_0p80/macro/run.tcl` | `build/runs/93349a2800231c0377c2` |
| ss_0p63 | kit's shipped tables | rise | 337.36 | 332.82 | +1.36% | pass | `build/bench/timing/ss_0p63/shipped/run.tcl` | `build/runs/f782fb6624d7cdd478f4` |
| ss_0p63 | kit's shipped tables | fall | 343.26 | 336.81 | +1.92% | pass | `build/bench/timing/ss_0p63/shipped/run.tcl` | `build/runs/03347133ae8d57461132` |
| ss_0p63 | our kit-cell libraries | rise | 321.25 | 332.81 | -3.47% | pass | `build/bench/timing/ss_0p63/own/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our kit-cell libraries | fall | 325.57 | 334.87 | -2.78% | pass | `build/bench/timing/ss_0p63/own/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our macro library | rise | 332.71 | 332.81 | -0.03% | pass | `build/bench/timing/ss_0p63/macro/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our macro library | fall | 336.66 | 334.87 | +0.54% | pass | `build/bench/timing/ss_0p63/macro/run.tcl` | `build/runs/fbad362391b1662e5404` |

Checks not run:

- tt_0p50: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.50 V.
- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
- tt_0p80: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.80 V.
