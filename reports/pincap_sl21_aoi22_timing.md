# Path delay and pin capacitance of afm_n21_xp5_a_aoi22xp5_sl

Written by `afmatch time tests/cases/pin_capacitance/sl21_aoi22.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| ff_0p77 | kit's shipped tables | rise | 127.81 | 116.49 | +9.71% | pass | `build/pincap_sl21_aoi22/timing/ff_0p77/shipped/run.tcl` | `build/runs/3adba4c104c8d9cc565f` |
| ff_0p77 | kit's shipped tables | fall | 128.59 | 120.84 | +6.41% | pass | `build/pincap_sl21_aoi22/timing/ff_0p77/shipped/run.tcl` | `build/runs/4429ed8108cd0f9a9e75` |
| ff_0p77 | our kit-cell libraries | rise | 121.27 | 120.09 | +0.98% | pass | `build/pincap_sl21_aoi22/timing/ff_0p77/own/run.tcl` | `build/runs/2eb603e8d5bd56367a95` |
| ff_0p77 | our kit-cell libraries | fall | 121.91 | 120.66 | +1.03% | pass | `build/pincap_sl21_aoi22/timing/ff_0p77/own/run.tcl` | `build/runs/dc0a10d22eb75a673921` |
| ff_0p77 | our macro library | rise | 120.04 | 120.09 | -0.04% | pass | `build/pincap_sl21_aoi22/timing/ff_0p77/macro/run.tcl` | `build/runs/2eb603e8d5bd56367a95` |
| ff_0p77 | our macro library | fall | 120.81 | 120.66 | +0.13% | pass | `build/pincap_sl21_aoi22/timing/ff_0p77/macro/run.tcl` | `build/runs/dc0a10d22eb75a673921` |
| tt_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p55 | our kit-cell libraries | rise | 197.89 | 198.86 | -0.49% | pass | `build/pincap_sl21_aoi22/timing/tt_0p55/own/run.tcl` | `build/runs/ecca67e79e8bc377eb60` |
| tt_0p55 | our kit-cell libraries | fall | 194.20 | 194.99 | -0.41% | pass | `build/pincap_sl21_aoi22/timing/tt_0p55/own/run.tcl` | `build/runs/a0b05a9f5c068a838db3` |
| tt_0p55 | our macro library | rise | 198.78 | 198.86 | -0.04% | pass | `build/pincap_sl21_aoi22/timing/tt_0p55/macro/run.tcl` | `build/runs/ecca67e79e8bc377eb60` |
| tt_0p55 | our macro library | fall | 195.06 | 194.99 | +0.03% | pass | `build/pincap_sl21_aoi22/timing/tt_0p55/macro/run.tcl` | `build/runs/a0b05a9f5c068a838db3` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| ff_0p77 | req_in | rise | join_a2=1 join_b1=0 join_b2=0 | 0.4760 | 0.4890 | -2.65% | pass | `build/runs/484236dfe782819deeba` |
| ff_0p77 | req_in | fall | join_a2=1 join_b1=0 join_b2=0 | 0.4851 | 0.4854 | -0.05% | pass | `build/runs/20827036d0fe6ca83a40` |
| ff_0p77 | join_a2 | rise | req_in=0 join_b1=0 join_b2=0 | 0.5048 | 0.5093 | -0.89% | pass | `build/runs/cb3eb6fa8be766d96e21` |
| ff_0p77 | join_a2 | rise | req_in=0 join_b1=0 join_b2=1 | 0.5048 | 0.5092 | -0.86% | pass | `build/runs/0dcc8fda4958310fc83e` |
| ff_0p77 | join_a2 | rise | req_in=0 join_b1=1 join_b2=0 | 0.5048 | 0.5092 | -0.86% | pass | `build/runs/27327f57612b16ea273c` |
| ff_0p77 | join_a2 | fall | req_in=0 join_b1=0 join_b2=0 | 0.5255 | 0.5251 | +0.08% | pass | `build/runs/db7c2a4ceed072621fbd` |
| ff_0p77 | join_a2 | fall | req_in=0 join_b1=0 join_b2=1 | 0.5255 | 0.5272 | -0.33% | pass | `build/runs/8312a15f2d1645afa367` |
| ff_0p77 | join_a2 | fall | req_in=0 join_b1=1 join_b2=0 | 0.5255 | 0.5251 | +0.07% | pass | `build/runs/bc2327623e128f04ffbf` |
| ff_0p77 | join_b1 | rise | req_in=1 join_a2=0 join_b2=1 | 0.5362 | 0.5473 | -2.03% | pass | `build/runs/ce1e6b76856da26d6ca0` |
| ff_0p77 | join_b1 | rise | req_in=1 join_a2=1 join_b2=1 | 0.5362 | 0.5417 | -1.02% | pass | `build/runs/1fd7f9d87a85f38b3fd2` |
| ff_0p77 | join_b1 | rise | req_in=0 join_a2=0 join_b2=1 | 0.5362 | 0.5417 | -1.01% | pass | `build/runs/35a069dcd28729fa5351` |
| ff_0p77 | join_b1 | fall | req_in=1 join_a2=0 join_b2=1 | 0.5082 | 0.5087 | -0.10% | pass | `build/runs/0174893a752c35a90927` |
| ff_0p77 | join_b1 | fall | req_in=1 join_a2=1 join_b2=1 | 0.5082 | 0.5012 | +1.41% | pass | `build/runs/84554a8133dfc5f76503` |
| ff_0p77 | join_b1 | fall | req_in=0 join_a2=0 join_b2=1 | 0.5082 | 0.5009 | +1.47% | pass | `build/runs/c5f553a5747a0afd0d34` |
| ff_0p77 | join_b2 | rise | req_in=1 join_a2=0 join_b1=1 | 0.4885 | 0.4942 | -1.15% | pass | `build/runs/cc312c5a6da57c50243a` |
| ff_0p77 | join_b2 | rise | req_in=1 join_a2=1 join_b1=1 | 0.4885 | 0.4871 | +0.30% | pass | `build/runs/e24596299de7176ab5ff` |
| ff_0p77 | join_b2 | rise | req_in=0 join_a2=0 join_b1=1 | 0.4885 | 0.4870 | +0.32% | pass | `build/runs/32c42b2b55114fcb16a2` |
| ff_0p77 | join_b2 | fall | req_in=1 join_a2=0 join_b1=1 | 0.4926 | 0.4884 | +0.85% | pass | `build/runs/c8f0fc33f7d112fbe6ef` |
| ff_0p77 | join_b2 | fall | req_in=1 join_a2=1 join_b1=1 | 0.4926 | 0.4813 | +2.35% | pass | `build/runs/368c81b56ff2279cf303` |
| ff_0p77 | join_b2 | fall | req_in=0 join_a2=0 join_b1=1 | 0.4926 | 0.4788 | +2.87% | pass | `build/runs/041519cb90bade31ae91` |
| tt_0p55 | req_in | rise | join_a2=1 join_b1=0 join_b2=0 | 0.3817 | 0.3832 | -0.37% | pass | `build/runs/36efe98367cf8bbf0dad` |
| tt_0p55 | req_in | fall | join_a2=1 join_b1=0 join_b2=0 | 0.4045 | 0.4046 | -0.04% | pass | `build/runs/0b19817748506b459a26` |
| tt_0p55 | join_a2 | rise | req_in=0 join_b1=0 join_b2=0 | 0.4295 | 0.4308 | -0.29% | pass | `build/runs/aa24bc03615140adab8d` |
| tt_0p55 | join_a2 | rise | req_in=0 join_b1=0 join_b2=1 | 0.4295 | 0.4304 | -0.19% | pass | `build/runs/0e05c253e2a28401ccce` |
| tt_0p55 | join_a2 | rise | req_in=0 join_b1=1 join_b2=0 | 0.4295 | 0.4304 | -0.19% | pass | `build/runs/fce2742b837dbe24bb75` |
| tt_0p55 | join_a2 | fall | req_in=0 join_b1=0 join_b2=0 | 0.4356 | 0.4342 | +0.34% | pass | `build/runs/985a69d52fb1c6cf29ed` |
| tt_0p55 | join_a2 | fall | req_in=0 join_b1=0 join_b2=1 | 0.4356 | 0.4352 | +0.09% | pass | `build/runs/5e4850841dfc575e2f72` |
| tt_0p55 | join_a2 | fall | req_in=0 join_b1=1 join_b2=0 | 0.4356 | 0.4340 | +0.37% | pass | `build/runs/66256e9049333f297ffc` |
| tt_0p55 | join_b1 | rise | req_in=1 join_a2=0 join_b2=1 | 0.4367 | 0.4414 | -1.07% | pass | `build/runs/4a5454187991aa2e3163` |
| tt_0p55 | join_b1 | rise | req_in=1 join_a2=1 join_b2=1 | 0.4367 | 0.4377 | -0.24% | pass | `build/runs/f2a40453bdef319b463a` |
| tt_0p55 | join_b1 | rise | req_in=0 join_a2=0 join_b2=1 | 0.4367 | 0.4377 | -0.24% | pass | `build/runs/68cda25ab0b370254fbe` |
| tt_0p55 | join_b1 | fall | req_in=1 join_a2=0 join_b2=1 | 0.4264 | 0.4267 | -0.06% | pass | `build/runs/a1c91c0605d184b0e908` |
| tt_0p55 | join_b1 | fall | req_in=1 join_a2=1 join_b2=1 | 0.4264 | 0.4236 | +0.67% | pass | `build/runs/5da3b07b3a6e62d3f4c2` |
| tt_0p55 | join_b1 | fall | req_in=0 join_a2=0 join_b2=1 | 0.4264 | 0.4230 | +0.80% | pass | `build/runs/60c22e54b53812e2de4b` |
| tt_0p55 | join_b2 | rise | req_in=1 join_a2=0 join_b1=1 | 0.4100 | 0.4115 | -0.36% | pass | `build/runs/5618513dc8cf54b42c65` |
| tt_0p55 | join_b2 | rise | req_in=1 join_a2=1 join_b1=1 | 0.4100 | 0.4063 | +0.90% | pass | `build/runs/b5a850813497a1db6e5f` |
| tt_0p55 | join_b2 | rise | req_in=0 join_a2=0 join_b1=1 | 0.4100 | 0.4063 | +0.91% | pass | `build/runs/5de1c58754659aa90685` |
| tt_0p55 | join_b2 | fall | req_in=1 join_a2=0 join_b1=1 | 0.4113 | 0.4105 | +0.20% | pass | `build/runs/7ea1ca9b7d08bd88c104` |
| tt_0p55 | join_b2 | fall | req_in=1 join_a2=1 join_b1=1 | 0.4113 | 0.4086 | +0.68% | pass | `build/runs/59a881b5daef0421ddeb` |
| tt_0p55 | join_b2 | fall | req_in=0 join_a2=0 join_b1=1 | 0.4113 | 0.4065 | +1.20% | pass | `build/runs/485b1dca4eceab968066` |

Checks not run:

- tt_0p55: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.55 V.
