# Path delay and pin capacitance of afm_n20_xp33_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_xp33.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 265.91 | 258.80 | +2.75% | pass | `build/library_r_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/b6cc411e5e31a641350a` |
| tt_0p70 | kit's shipped tables | fall | 270.08 | 261.75 | +3.18% | pass | `build/library_r_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/619d7195f294573eff05` |
| tt_0p70 | our kit-cell libraries | rise | 252.68 | 258.80 | -2.36% | pass | `build/library_r_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/babd858bbe1a4a3794d9` |
| tt_0p70 | our kit-cell libraries | fall | 256.29 | 259.18 | -1.11% | pass | `build/library_r_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/babd858bbe1a4a3794d9` |
| tt_0p70 | our macro library | rise | 258.76 | 258.80 | -0.02% | pass | `build/library_r_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/babd858bbe1a4a3794d9` |
| tt_0p70 | our macro library | fall | 261.62 | 259.18 | +0.94% | pass | `build/library_r_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/babd858bbe1a4a3794d9` |
| ss_0p63 | kit's shipped tables | rise | 398.53 | 397.14 | +0.35% | pass | `build/library_r_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/96ddb13062d743d2140a` |
| ss_0p63 | kit's shipped tables | fall | 403.38 | 399.88 | +0.87% | pass | `build/library_r_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/40be9f43a49b2fd175ed` |
| ss_0p63 | our kit-cell libraries | rise | 386.88 | 397.12 | -2.58% | pass | `build/library_r_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/43a3c5a89bd05e4ba31b` |
| ss_0p63 | our kit-cell libraries | fall | 390.63 | 397.72 | -1.78% | pass | `build/library_r_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/43a3c5a89bd05e4ba31b` |
| ss_0p63 | our macro library | rise | 397.16 | 397.12 | +0.01% | pass | `build/library_r_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/43a3c5a89bd05e4ba31b` |
| ss_0p63 | our macro library | fall | 399.88 | 397.72 | +0.54% | pass | `build/library_r_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/43a3c5a89bd05e4ba31b` |
| ff_0p77 | kit's shipped tables | rise | 192.11 | 182.95 | +5.01% | pass | `build/library_r_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/e2c5e6ae225ca7ae1a77` |
| ff_0p77 | kit's shipped tables | fall | 195.79 | 185.97 | +5.28% | pass | `build/library_r_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/d87b1bbcce25f1d395fd` |
| ff_0p77 | our kit-cell libraries | rise | 180.79 | 182.94 | -1.17% | pass | `build/library_r_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/bf6ccfe1bb0172924c72` |
| ff_0p77 | our kit-cell libraries | fall | 183.98 | 184.25 | -0.15% | pass | `build/library_r_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/bf6ccfe1bb0172924c72` |
| ff_0p77 | our macro library | rise | 182.90 | 182.94 | -0.02% | pass | `build/library_r_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/bf6ccfe1bb0172924c72` |
| ff_0p77 | our macro library | fall | 185.80 | 184.25 | +0.84% | pass | `build/library_r_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/bf6ccfe1bb0172924c72` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.2326 | 0.2336 | -0.43% | pass | `build/runs/ba5d45d92c5930420dcd` |
| tt_0p70 | req_in | fall | join_b=1 | 0.2752 | 0.2763 | -0.40% | pass | `build/runs/022a0dcf7aa288bc3216` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3364 | -0.27% | pass | `build/runs/6dae1b166456a1d305a5` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3621 | +0.27% | pass | `build/runs/784dcc0b90e171b90c4a` |
| ss_0p63 | req_in | rise | join_b=1 | 0.2205 | 0.2209 | -0.20% | pass | `build/runs/0d4e05e85e1eb5a71568` |
| ss_0p63 | req_in | fall | join_b=1 | 0.2530 | 0.2540 | -0.42% | pass | `build/runs/68793c664a52c653f5d7` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3136 | -0.11% | pass | `build/runs/ddb59910091568567ac9` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3326 | -0.03% | pass | `build/runs/16f75c079e7cc7b5b4ec` |
| ff_0p77 | req_in | rise | join_b=1 | 0.2547 | 0.2567 | -0.80% | pass | `build/runs/bee9514f556dd64d5e98` |
| ff_0p77 | req_in | fall | join_b=1 | 0.3088 | 0.3099 | -0.35% | pass | `build/runs/cfa22e64b9f89202bdf2` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3767 | 0.3780 | -0.37% | pass | `build/runs/7d792bc37bb2387c36b7` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4179 | 0.4178 | +0.02% | pass | `build/runs/c0d26e86b2afeac7127c` |
