# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_dvs.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p45 | our kit-cell libraries | rise | 235.69 | 240.97 | -2.19% | pass | `build/library_sl_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/01d372e73a620393a922` |
| tt_0p45 | our kit-cell libraries | fall | 241.61 | 246.60 | -2.02% | pass | `build/library_sl_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/01d372e73a620393a922` |
| tt_0p45 | our macro library | rise | 240.84 | 240.97 | -0.05% | pass | `build/library_sl_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/01d372e73a620393a922` |
| tt_0p45 | our macro library | fall | 246.62 | 246.60 | +0.01% | pass | `build/library_sl_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/01d372e73a620393a922` |
| tt_0p50 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p50 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p50 | our kit-cell libraries | rise | 203.13 | 205.85 | -1.32% | pass | `build/library_sl_dvs/timing/tt_0p50/own/run.tcl` | `build/runs/b5a7f6bedbb9dac3ece8` |
| tt_0p50 | our kit-cell libraries | fall | 208.43 | 211.08 | -1.26% | pass | `build/library_sl_dvs/timing/tt_0p50/own/run.tcl` | `build/runs/b5a7f6bedbb9dac3ece8` |
| tt_0p50 | our macro library | rise | 205.74 | 205.85 | -0.05% | pass | `build/library_sl_dvs/timing/tt_0p50/macro/run.tcl` | `build/runs/b5a7f6bedbb9dac3ece8` |
| tt_0p50 | our macro library | fall | 211.11 | 211.08 | +0.01% | pass | `build/library_sl_dvs/timing/tt_0p50/macro/run.tcl` | `build/runs/b5a7f6bedbb9dac3ece8` |
| tt_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p55 | our kit-cell libraries | rise | 180.63 | 181.60 | -0.54% | pass | `build/library_sl_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/00a9f49b6fe7f0868ca7` |
| tt_0p55 | our kit-cell libraries | fall | 185.51 | 186.55 | -0.56% | pass | `build/library_sl_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/00a9f49b6fe7f0868ca7` |
| tt_0p55 | our macro library | rise | 181.52 | 181.60 | -0.04% | pass | `build/library_sl_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/00a9f49b6fe7f0868ca7` |
| tt_0p55 | our macro library | fall | 186.60 | 186.55 | +0.03% | pass | `build/library_sl_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/00a9f49b6fe7f0868ca7` |
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 164.28 | 164.15 | +0.08% | pass | `build/library_sl_dvs/timing/tt_0p60/own/run.tcl` | `build/runs/0bd2f9496c7fdd86eb4f` |
| tt_0p60 | our kit-cell libraries | fall | 168.89 | 168.92 | -0.02% | pass | `build/library_sl_dvs/timing/tt_0p60/own/run.tcl` | `build/runs/0bd2f9496c7fdd86eb4f` |
| tt_0p60 | our macro library | rise | 164.09 | 164.15 | -0.04% | pass | `build/library_sl_dvs/timing/tt_0p60/macro/run.tcl` | `build/runs/0bd2f9496c7fdd86eb4f` |
| tt_0p60 | our macro library | fall | 168.99 | 168.92 | +0.04% | pass | `build/library_sl_dvs/timing/tt_0p60/macro/run.tcl` | `build/runs/0bd2f9496c7fdd86eb4f` |
| tt_0p65 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p65 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p65 | our kit-cell libraries | rise | 152.03 | 151.23 | +0.53% | pass | `build/library_sl_dvs/timing/tt_0p65/own/run.tcl` | `build/runs/d45db4fcdf0ac90539e6` |
| tt_0p65 | our kit-cell libraries | fall | 156.50 | 155.90 | +0.39% | pass | `build/library_sl_dvs/timing/tt_0p65/own/run.tcl` | `build/runs/d45db4fcdf0ac90539e6` |
| tt_0p65 | our macro library | rise | 151.18 | 151.23 | -0.04% | pass | `build/library_sl_dvs/timing/tt_0p65/macro/run.tcl` | `build/runs/d45db4fcdf0ac90539e6` |
| tt_0p65 | our macro library | fall | 155.97 | 155.90 | +0.05% | pass | `build/library_sl_dvs/timing/tt_0p65/macro/run.tcl` | `build/runs/d45db4fcdf0ac90539e6` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | req_in | rise | join_b=1 | 0.3526 | 0.3515 | +0.29% | pass | `build/runs/e26bf54a3758852193e9` |
| tt_0p45 | req_in | fall | join_b=1 | 0.3841 | 0.3851 | -0.24% | pass | `build/runs/815fc29de8e858d7ae4e` |
| tt_0p45 | join_b | rise | req_in=1 | 0.3345 | 0.3350 | -0.15% | pass | `build/runs/127ec83a55f9b9bff4b4` |
| tt_0p45 | join_b | fall | req_in=1 | 0.3587 | 0.3589 | -0.05% | pass | `build/runs/378a0471c61408be772c` |
| tt_0p50 | req_in | rise | join_b=1 | 0.3669 | 0.3668 | +0.03% | pass | `build/runs/34cfbeaf69f198ad278c` |
| tt_0p50 | req_in | fall | join_b=1 | 0.3950 | 0.3956 | -0.13% | pass | `build/runs/55df9f77eeccbbd4e0e6` |
| tt_0p50 | join_b | rise | req_in=1 | 0.3416 | 0.3423 | -0.19% | pass | `build/runs/8443a340323b47846c7a` |
| tt_0p50 | join_b | fall | req_in=1 | 0.3686 | 0.3682 | +0.12% | pass | `build/runs/101d603f664f19f1df07` |
| tt_0p55 | req_in | rise | join_b=1 | 0.3817 | 0.3832 | -0.37% | pass | `build/runs/554bb6a76c3ee32e973f` |
| tt_0p55 | req_in | fall | join_b=1 | 0.4045 | 0.4046 | -0.04% | pass | `build/runs/d75ecd2039b7badc77a6` |
| tt_0p55 | join_b | rise | req_in=1 | 0.3483 | 0.3492 | -0.26% | pass | `build/runs/cb1fb4589a091d1d03a7` |
| tt_0p55 | join_b | fall | req_in=1 | 0.3774 | 0.3763 | +0.30% | pass | `build/runs/111e3b76537d50dccc78` |
| tt_0p60 | req_in | rise | join_b=1 | 0.3962 | 0.4006 | -1.10% | pass | `build/runs/6a2a6389de066ae3ca76` |
| tt_0p60 | req_in | fall | join_b=1 | 0.4126 | 0.4127 | -0.00% | pass | `build/runs/84ef755c8accc8f81fdd` |
| tt_0p60 | join_b | rise | req_in=1 | 0.3544 | 0.3560 | -0.45% | pass | `build/runs/18db24301f1b8c43b069` |
| tt_0p60 | join_b | fall | req_in=1 | 0.3854 | 0.3838 | +0.40% | pass | `build/runs/a3fb00492cbae5994ef9` |
| tt_0p65 | req_in | rise | join_b=1 | 0.4093 | 0.4181 | -2.09% | pass | `build/runs/f452b7a27820a8f2cf31` |
| tt_0p65 | req_in | fall | join_b=1 | 0.4199 | 0.4198 | +0.00% | pass | `build/runs/41c072d6dca13028a77d` |
| tt_0p65 | join_b | rise | req_in=1 | 0.3602 | 0.3621 | -0.54% | pass | `build/runs/d76f95c5fb4f622e8dbf` |
| tt_0p65 | join_b | fall | req_in=1 | 0.3924 | 0.3909 | +0.40% | pass | `build/runs/720e4643036071bb6434` |

Checks not run:

- tt_0p45: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.45 V.
- tt_0p50: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.50 V.
- tt_0p55: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.55 V.
- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
- tt_0p65: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.65 V.
