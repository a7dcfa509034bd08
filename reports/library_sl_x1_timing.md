# Path delay of afm_n20_x1_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 173.21 | 163.14 | +6.18% | pass | `build/library_sl_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/350a6cdbb108d244967b` |
| tt_0p70 | kit's shipped tables | fall | 178.83 | 168.63 | +6.05% | pass | `build/library_sl_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/9863616cef2f966db56e` |
| tt_0p70 | our kit-cell libraries | rise | 158.01 | 163.14 | -3.15% | pass | `build/library_sl_x1/timing/tt_0p70/own/run.tcl` | `build/runs/0d7b2ca51d7f8d0a39b5` |
| tt_0p70 | our kit-cell libraries | fall | 162.84 | 168.05 | -3.10% | pass | `build/library_sl_x1/timing/tt_0p70/own/run.tcl` | `build/runs/0d7b2ca51d7f8d0a39b5` |
| tt_0p70 | our macro library | rise | 163.05 | 163.14 | -0.05% | pass | `build/library_sl_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/0d7b2ca51d7f8d0a39b5` |
| tt_0p70 | our macro library | fall | 168.51 | 168.05 | +0.28% | pass | `build/library_sl_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/0d7b2ca51d7f8d0a39b5` |
| ss_0p63 | kit's shipped tables | rise | 238.09 | 227.11 | +4.84% | pass | `build/library_sl_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/b9e8a0fb627e0773d7c5` |
| ss_0p63 | kit's shipped tables | fall | 245.55 | 234.06 | +4.91% | pass | `build/library_sl_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/fbb43e4443018930599b` |
| ss_0p63 | our kit-cell libraries | rise | 217.55 | 227.12 | -4.21% | pass | `build/library_sl_x1/timing/ss_0p63/own/run.tcl` | `build/runs/ca92d13b45b65ac6cf53` |
| ss_0p63 | our kit-cell libraries | fall | 224.06 | 234.03 | -4.26% | pass | `build/library_sl_x1/timing/ss_0p63/own/run.tcl` | `build/runs/ca92d13b45b65ac6cf53` |
| ss_0p63 | our macro library | rise | 226.97 | 227.12 | -0.06% | pass | `build/library_sl_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/ca92d13b45b65ac6cf53` |
| ss_0p63 | our macro library | fall | 233.88 | 234.03 | -0.06% | pass | `build/library_sl_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/ca92d13b45b65ac6cf53` |
| ff_0p77 | kit's shipped tables | rise | 135.97 | 126.63 | +7.38% | pass | `build/library_sl_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/6cd897000a3f5b7cc8bf` |
| ff_0p77 | kit's shipped tables | fall | 140.76 | 131.43 | +7.10% | pass | `build/library_sl_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/ea5ab4e9ddc1d8bf6ea0` |
| ff_0p77 | our kit-cell libraries | rise | 123.91 | 126.63 | -2.15% | pass | `build/library_sl_x1/timing/ff_0p77/own/run.tcl` | `build/runs/1a562265131905d17893` |
| ff_0p77 | our kit-cell libraries | fall | 128.09 | 130.86 | -2.12% | pass | `build/library_sl_x1/timing/ff_0p77/own/run.tcl` | `build/runs/1a562265131905d17893` |
| ff_0p77 | our macro library | rise | 126.56 | 126.63 | -0.06% | pass | `build/library_sl_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/1a562265131905d17893` |
| ff_0p77 | our macro library | fall | 131.35 | 130.86 | +0.38% | pass | `build/library_sl_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/1a562265131905d17893` |
