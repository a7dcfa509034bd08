# afmatch

afmatch characterises the matched delay line of a bundled-data stage (a chain of NAND2 cells at fan-out one) and the gate that joins its request with another signal, as one hard macro on ASAP7. It simulates the kit's `.sp` cell netlists on the kit's device models in ngspice, times the macro with OpenSTA, and writes Liberty for the kit cells it uses and for the macro as one cell. Every number in the written Liberty comes from our own ngspice runs, and no table is copied from a shipped library.

## Use

```sh
python3 -m pip install -e . && afmatch liberty requests/ci.toml
python3 -m pip install -e '.[test]' && sh tests/run
```

The first command installs the package and runs the main job. It writes the libraries of the macro `afm_n20_xp5_a_nand2xp5_r` and of its chain cell at tt 0.70 V, tt 0.50 V and ss 0.63 V, and ends with the table of the path checks.

The second command installs the test tools and runs `tests/run`. From a clean build folder it runs pytest, and `afmatch run` on `requests/first_cells.toml`, `requests/ci.toml` and the SRBDHF benchmark `tests/cases/srbdhf/request.toml`.

`tests/run` then runs `signoff run` whole on the five configurations `signoff/kitcells.toml`, `signoff/chain.toml`, `signoff/macro.toml`, `signoff/bench.toml` and `signoff/bench_chain.toml` (the last two hold the benchmark's macro and chain-cell libraries at tt 0.60 and 0.80 V), and the open-item check on `signoff/pending`. `.ci/run` calls the second command.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and no release is cut while that list holds a row.

The studies of a request run as commands of their own, each with its report in `reports/` and exit status 1 on a miss:

```sh
afmatch mis requests/ci.toml        # skew sweep at the join gates, late and early views
afmatch vddfit requests/ci.toml     # line delay against VDD, fit of Equation (4)
afmatch sigma requests/ci.toml      # sigma of the macro delay against a Monte Carlo
afmatch srbdhf tests/cases/srbdhf/request.toml
afmatch run requests/ci.toml        # liberty, then every study that the request names
```

[doc/method/index.rst](doc/method/index.rst) lists every command, and [doc/request.rst](doc/request.rst) the keys of a request. A request names kit cells, a macro, or both, with the flavour and the corners and their supply voltages. A request with a bad key is refused with one line that names its file and key, and exit status 1, before anything is written. The library run of every flavour and drive, `sh requests/library/run`, is made outside CI ([doc/method/library_run.rst](doc/method/library_run.rst)).

## Outputs

| path | contents |
|---|---|
| `build/NAME/lib/kitcells_{flavour}_{corner}_{vdd}.lib` | the request's kit cells, one library per corner and voltage |
| `build/NAME/lib/afmatch_{flavour}_{corner}_{vdd}.lib` | the macro as one cell |
| `build/NAME/lib/afmatch_{flavour}_{corner}_{vdd}_late.lib` and `_early.lib` | the late and early views, at each point of `mis_points` (by default the request's first point), where the macro's own join gate is one of `mis_gates` |
| `build/NAME/verilog/` | the macro's gate-level Verilog |
| `build/NAME/netlist/` | the macro's transistor subcircuit |
| `build/NAME/previous/` | libraries that the last run of the request did not write, each moved there with one line |
| `build/NAME/left_out/` | libraries that missed a path, pin-capacitance or view check |
| `build/runs/` | finished ngspice runs, which a rerun reuses, and damaged results in `build/runs/damaged/` |
| `reports/NAME_timing.md` | the path checks and the macro's pin capacitance, each naming its runs |
| `reports/NAME_mis.md`, `_vddfit.md`, `_sigma.md`, `_srbdhf.md` | the study reports |

`build/NAME/lib/` holds only the libraries that the last run of the request wrote, and nothing is deleted. A rerun resumes from the finished runs. Interrupts, damaged results and the machine check that comes before anything moves are described in [doc/method/runs.rst](doc/method/runs.rst).

## Results

Each row gives the worst figure of its area, and its detail link holds the area's other figures with their runs. A run marked "in CI" is part of `tests/run` in a fresh clone of 84e9f53 under `.ci/run` on 2026-12-22.

| area | worst figure | bound | run and date | detail |
|---|---|---|---|---|
| kit cells | 3.43% median error against the kit's tables (five join gates, R tt 0.70 V) | 25%, our goal 3% | `signoff run signoff/kitcells.toml` (`reference`) in CI, 2026-12-22 | [doc/method/kit_cells.rst](doc/method/kit_cells.rst) |
| macro tables | 48 of 48 delay and slew items (24 delays, 24 slews) through the macro's own subcircuit, on and between grid points at tt 0.70 V, tt 0.50 V and ss 0.63 V | 5% or 2 ps | `signoff run signoff/macro.toml` (`arcs`) in CI, 2026-12-22 | [doc/method/macro.rst](doc/method/macro.rst) |
| path checks | −4.68% path delay against ngspice (our kit-cell library, tt 0.50 V, `req_in` rising) | 10% | `afmatch run requests/ci.toml` in CI, 2026-12-22 | [reports/ci_timing.md](reports/ci_timing.md) |
| pin capacitance | −0.47% from the delay-matched load on the front segment (`req_in` falling at tt 0.50 V), 12 of 12 entries within bound; the segments' matched loads lie within 0.028% of the whole macro's | 4%, and 0.5% between the two forms | `afmatch liberty requests/ci.toml` and `python3 tests/cases/review/pin_load_forms.py`, 2026-12-22 | [doc/method/path_checks.rst](doc/method/path_checks.rst) |
| MIS and views | 55 of 55 playback points, 32 of 32 view entries and 320 of 320 direct output times pass; the closest output time lies 0.18 ps inside the late arrival (NAND2xp5 both rising, 80 ps, 34.56 fF, +1.34 ps) | playback and views 5% or 2 ps, output times between the early and late arrivals, for request edges from rest | `afmatch mis requests/ci.toml`, 2026-12-22 | [reports/ci_mis.md](reports/ci_mis.md) |
| VDD fit | worst −4.13% line delay at 1.00 V (SL, `req_in` rising), −3.96% in L and −3.40% in R, with stage 1 and the last stage fitted on their own; R's +2.57% at 0.45 V misses our goal and is listed | 5% or 2 ps, our goal 2% from 0.45 to 0.90 V | `afmatch vddfit requests/vddfit_flavours.toml`, 2026-12-23, and `afmatch vddfit requests/ci.toml` in CI with the same sweep | [doc/method/vddfit.rst](doc/method/vddfit.rst) |
| sigma | +19.28% first-order sigma over the Monte Carlo (the request's spread, `req_in` falling) | 20% or 0.5 ps, our goal 10% | `afmatch sigma requests/ci.toml`, 2026-12-21 | [reports/ci_sigma.md](reports/ci_sigma.md) |
| SRBDHF | −5.00% OpenSTA path against ngspice (line through kit cells at tt 0.50 V, rise), all 40 paths within bound | 10% | `afmatch run tests/cases/srbdhf/request.toml` in CI, 2026-12-22 | [reports/bench_srbdhf.md](reports/bench_srbdhf.md) |
| library run | −5.71% path delay against ngspice (our kit-cell library, R xp5 line at tt 0.45 V, `req_in` rising), the worst of our libraries in that run | 10% | `sh requests/library/run` and its steps, outside CI, 2026-12-22 | [doc/method/library_run.rst](doc/method/library_run.rst) |
| CI | 2,110 s wall time of `.ci/run` on two cores at 84e9f53, pytest 985 passed (1,980 s at d7dac3a); the main job 135 to 161 s and 237 to 282 CPU-s with the pin-load check on the segments, 19 to 20 CPU-s of it for that check (177 to 182 s, 317 to 325 CPU-s and 89 to 97 CPU-s on the whole macro) | 3,600 s | `.ci/run` on a fresh clone under `taskset -c 0,1` with an empty HOME and no other run on the machine, 2026-12-22; the main job twice each way the same day | [doc/method/runs.rst](doc/method/runs.rst) |

The method and the results of every stage are in the notes of `doc/method/`, each ending with a Results section.

## Tools

The project needs these tools on the machine, and `tests/run` stops if one is missing.

| tool | use |
|---|---|
| ngspice 45 with `bsimcmg.osdi` | every simulation, one process and one thread per run |
| OpenSTA (`sta`) | times the macro with the kit's tables and ours, and writes the path deck (`write_path_spice`) |
| Yosys | reads the written Liberty and maps a small design with it in the tests |
| `signoff` | the project's sign-off, run by `tests/run` |
| ASAP7 in `$PDK_ROOT/asap7` and its NLDM Liberty in `$FLOW_HOME/platforms/asap7/lib/NLDM` | cell netlists, device models, the Liberty header and index grids |

## Layout

| path | contents |
|---|---|
| `afmatch/` | request, kit, macro, simulation, characterisation, Liberty and timing stages, and the open-item check |
| `decks/` | SPICE deck templates |
| `sta/` | the OpenSTA script template |
| `reports/` | short reports written by the flow, each naming its runs |
| `requests/` | requests, and the library run's requests and script in `requests/library/` |
| `signoff/` | `signoff` configurations, the locked limits and `pending` |
| `lib/samples/` | committed libraries that `signoff` compares with a fresh build |
| `doc/` | the design-review table, the request keys and the method notes in `doc/method/` |
| `tests/` | unit tests, `tests/run`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
