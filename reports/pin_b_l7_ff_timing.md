# Path delay and pin capacitance of afm_n7_xp5_b_nand2xp5_l

Written by `afmatch time tests/cases/pin_b/l7_xp5_ff.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| ff_0p77 | kit's shipped tables | rise | 60.04 | 54.37 | +10.43% | MISS | `build/pin_b_l7_ff/timing/ff_0p77/shipped/run.tcl` | `build/runs/e6a300ecf1eb2ca44578` |
| ff_0p77 | kit's shipped tables | fall | 60.03 | 54.29 | +10.59% | MISS | `build/pin_b_l7_ff/timing/ff_0p77/shipped/run.tcl` | `build/runs/383425606369a941aa0d` |
| ff_0p77 | our kit-cell libraries | rise | 54.27 | 54.37 | -0.19% | pass | `build/pin_b_l7_ff/timing/ff_0p77/own/run.tcl` | `build/runs/d59c838f7258546f8018` |
| ff_0p77 | our kit-cell libraries | fall | 54.17 | 54.19 | -0.04% | pass | `build/pin_b_l7_ff/timing/ff_0p77/own/run.tcl` | `build/runs/d59c838f7258546f8018` |
| ff_0p77 | our macro library | rise | 54.31 | 54.37 | -0.11% | pass | `build/pin_b_l7_ff/timing/ff_0p77/macro/run.tcl` | `build/runs/d59c838f7258546f8018` |
| ff_0p77 | our macro library | fall | 54.22 | 54.19 | +0.07% | pass | `build/pin_b_l7_ff/timing/ff_0p77/macro/run.tcl` | `build/runs/d59c838f7258546f8018` |
| ff_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p60 | our kit-cell libraries | rise | 72.62 | 74.06 | -1.95% | pass | `build/pin_b_l7_ff/timing/ff_0p60/own/run.tcl` | `build/runs/46aab57883759f887692` |
| ff_0p60 | our kit-cell libraries | fall | 72.43 | 73.76 | -1.80% | pass | `build/pin_b_l7_ff/timing/ff_0p60/own/run.tcl` | `build/runs/46aab57883759f887692` |
| ff_0p60 | our macro library | rise | 73.93 | 74.06 | -0.18% | pass | `build/pin_b_l7_ff/timing/ff_0p60/macro/run.tcl` | `build/runs/46aab57883759f887692` |
| ff_0p60 | our macro library | fall | 73.76 | 73.76 | +0.01% | pass | `build/pin_b_l7_ff/timing/ff_0p60/macro/run.tcl` | `build/runs/46aab57883759f887692` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| ff_0p77 | req_in | rise | join_b=1 | 0.3905 | 0.3921 | -0.42% | pass | `build/runs/f16ab0a7c9e0a8018f0e` |
| ff_0p77 | req_in | fall | join_b=1 | 0.4297 | 0.4227 | +1.65% | pass | `build/runs/2644dea6ff0b0f1ba1c6` |
| ff_0p77 | join_b | rise | req_in=0 | 0.3879 | 0.3911 | -0.80% | pass | `build/runs/d7d132dc9555a66f9c95` |
| ff_0p77 | join_b | fall | req_in=0 | 0.4294 | 0.4271 | +0.53% | pass | `build/runs/30cc4f13b45860670ce9` |
| ff_0p60 | req_in | rise | join_b=1 | 0.3616 | 0.3612 | +0.12% | pass | `build/runs/3ec5da088480fa3fc5db` |
| ff_0p60 | req_in | fall | join_b=1 | 0.3952 | 0.3915 | +0.97% | pass | `build/runs/c2608c6820e69e569780` |
| ff_0p60 | join_b | rise | req_in=0 | 0.3634 | 0.3644 | -0.28% | pass | `build/runs/8657a5557d37039a4648` |
| ff_0p60 | join_b | fall | req_in=0 | 0.3983 | 0.3976 | +0.17% | pass | `build/runs/320ef0c388282924b365` |

Checks not run:

- ff_0p60: the shipped-table check was not run, because the kit ships ff tables only at 0.77 V and 0 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.77 V and not at 0.60 V.
