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
| ff_0p77 | req_in | rise | none (front segment) | 0.4760 | 0.4890 | -2.65% | pass | `build/runs/1ff08e15d30d261705b2` |
| ff_0p77 | req_in | fall | none (front segment) | 0.4851 | 0.4854 | -0.05% | pass | `build/runs/8e311eed4a74dbcdc9f9` |
| ff_0p77 | join_a2 | rise | req_in=0 join_b1=0 join_b2=0 | 0.5048 | 0.5093 | -0.89% | pass | `build/runs/3e9aca0c77868907a72c` |
| ff_0p77 | join_a2 | rise | req_in=0 join_b1=0 join_b2=1 | 0.5048 | 0.5092 | -0.86% | pass | `build/runs/a1723e2c1ea3de3b39c1` |
| ff_0p77 | join_a2 | rise | req_in=0 join_b1=1 join_b2=0 | 0.5048 | 0.5092 | -0.86% | pass | `build/runs/0a07e7d860e7bc728e43` |
| ff_0p77 | join_a2 | fall | req_in=0 join_b1=0 join_b2=0 | 0.5255 | 0.5251 | +0.08% | pass | `build/runs/842e5bbbbb6d062d0e9f` |
| ff_0p77 | join_a2 | fall | req_in=0 join_b1=0 join_b2=1 | 0.5255 | 0.5272 | -0.32% | pass | `build/runs/dbcaf18eacc82de92c24` |
| ff_0p77 | join_a2 | fall | req_in=0 join_b1=1 join_b2=0 | 0.5255 | 0.5251 | +0.08% | pass | `build/runs/31a738e2cee34bb29600` |
| ff_0p77 | join_b1 | rise | req_in=1 join_a2=0 join_b2=1 | 0.5362 | 0.5473 | -2.03% | pass | `build/runs/76091719ab805ed3ddd2` |
| ff_0p77 | join_b1 | rise | req_in=1 join_a2=1 join_b2=1 | 0.5362 | 0.5417 | -1.02% | pass | `build/runs/0aa7705085378dc05d28` |
| ff_0p77 | join_b1 | rise | req_in=0 join_a2=0 join_b2=1 | 0.5362 | 0.5417 | -1.01% | pass | `build/runs/c763ee41e721d580b10b` |
| ff_0p77 | join_b1 | fall | req_in=1 join_a2=0 join_b2=1 | 0.5082 | 0.5087 | -0.10% | pass | `build/runs/441f61448af271a9abe9` |
| ff_0p77 | join_b1 | fall | req_in=1 join_a2=1 join_b2=1 | 0.5082 | 0.5012 | +1.41% | pass | `build/runs/95e6d81c271f2a8c3f53` |
| ff_0p77 | join_b1 | fall | req_in=0 join_a2=0 join_b2=1 | 0.5082 | 0.5009 | +1.47% | pass | `build/runs/955c77baee284871c1b0` |
| ff_0p77 | join_b2 | rise | req_in=1 join_a2=0 join_b1=1 | 0.4885 | 0.4942 | -1.15% | pass | `build/runs/a9797f14c6aeff177fed` |
| ff_0p77 | join_b2 | rise | req_in=1 join_a2=1 join_b1=1 | 0.4885 | 0.4871 | +0.30% | pass | `build/runs/bb72c7d53590bfecad54` |
| ff_0p77 | join_b2 | rise | req_in=0 join_a2=0 join_b1=1 | 0.4885 | 0.4870 | +0.32% | pass | `build/runs/d7b64fead036ca2ed3e6` |
| ff_0p77 | join_b2 | fall | req_in=1 join_a2=0 join_b1=1 | 0.4926 | 0.4884 | +0.85% | pass | `build/runs/1fdd90de77ca42da5201` |
| ff_0p77 | join_b2 | fall | req_in=1 join_a2=1 join_b1=1 | 0.4926 | 0.4813 | +2.35% | pass | `build/runs/d299e31c811a9b374910` |
| ff_0p77 | join_b2 | fall | req_in=0 join_a2=0 join_b1=1 | 0.4926 | 0.4788 | +2.87% | pass | `build/runs/7a648f35591490981a44` |
| tt_0p55 | req_in | rise | none (front segment) | 0.3817 | 0.3832 | -0.37% | pass | `build/runs/3810da62d05675ff4458` |
| tt_0p55 | req_in | fall | none (front segment) | 0.4045 | 0.4046 | -0.04% | pass | `build/runs/fa9e8967166d59ebbc70` |
| tt_0p55 | join_a2 | rise | req_in=0 join_b1=0 join_b2=0 | 0.4295 | 0.4308 | -0.29% | pass | `build/runs/e53c0446ca85d5b6dcd5` |
| tt_0p55 | join_a2 | rise | req_in=0 join_b1=0 join_b2=1 | 0.4295 | 0.4304 | -0.19% | pass | `build/runs/dd5a9cdb54a72076c3a1` |
| tt_0p55 | join_a2 | rise | req_in=0 join_b1=1 join_b2=0 | 0.4295 | 0.4304 | -0.19% | pass | `build/runs/98e5af374da0fdce29f8` |
| tt_0p55 | join_a2 | fall | req_in=0 join_b1=0 join_b2=0 | 0.4356 | 0.4342 | +0.33% | pass | `build/runs/08d89e17359d3ece1d1a` |
| tt_0p55 | join_a2 | fall | req_in=0 join_b1=0 join_b2=1 | 0.4356 | 0.4352 | +0.09% | pass | `build/runs/6a80414c7144e04c6c8a` |
| tt_0p55 | join_a2 | fall | req_in=0 join_b1=1 join_b2=0 | 0.4356 | 0.4341 | +0.36% | pass | `build/runs/6d7089906d11c2d5505e` |
| tt_0p55 | join_b1 | rise | req_in=1 join_a2=0 join_b2=1 | 0.4367 | 0.4414 | -1.07% | pass | `build/runs/bedd64f4271280ec5811` |
| tt_0p55 | join_b1 | rise | req_in=1 join_a2=1 join_b2=1 | 0.4367 | 0.4377 | -0.24% | pass | `build/runs/391861e08960fbb90441` |
| tt_0p55 | join_b1 | rise | req_in=0 join_a2=0 join_b2=1 | 0.4367 | 0.4377 | -0.24% | pass | `build/runs/2182903ddcafb48cd535` |
| tt_0p55 | join_b1 | fall | req_in=1 join_a2=0 join_b2=1 | 0.4264 | 0.4267 | -0.06% | pass | `build/runs/811091cf9b93de02655a` |
| tt_0p55 | join_b1 | fall | req_in=1 join_a2=1 join_b2=1 | 0.4264 | 0.4236 | +0.67% | pass | `build/runs/9747207c698d3e7e53b0` |
| tt_0p55 | join_b1 | fall | req_in=0 join_a2=0 join_b2=1 | 0.4264 | 0.4230 | +0.80% | pass | `build/runs/6e02956bfa7d2d7ab047` |
| tt_0p55 | join_b2 | rise | req_in=1 join_a2=0 join_b1=1 | 0.4100 | 0.4115 | -0.36% | pass | `build/runs/d5702f7c5dbc05cbf0e8` |
| tt_0p55 | join_b2 | rise | req_in=1 join_a2=1 join_b1=1 | 0.4100 | 0.4063 | +0.90% | pass | `build/runs/231ea7958645ae9663b0` |
| tt_0p55 | join_b2 | rise | req_in=0 join_a2=0 join_b1=1 | 0.4100 | 0.4063 | +0.91% | pass | `build/runs/152ca4f585a5aa494c62` |
| tt_0p55 | join_b2 | fall | req_in=1 join_a2=0 join_b1=1 | 0.4113 | 0.4105 | +0.20% | pass | `build/runs/b75d221dbe47db497590` |
| tt_0p55 | join_b2 | fall | req_in=1 join_a2=1 join_b1=1 | 0.4113 | 0.4086 | +0.68% | pass | `build/runs/04bf61a02d91e4dc5b73` |
| tt_0p55 | join_b2 | fall | req_in=0 join_a2=0 join_b1=1 | 0.4113 | 0.4065 | +1.20% | pass | `build/runs/c461c079d70020163abc` |

Checks not run:

- tt_0p55: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.55 V.
