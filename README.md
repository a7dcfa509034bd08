# afmatch

```sh
python3 -m pip install -e . && afmatch liberty requests/ci.toml
python3 -m pip install -e '.[test]' && sh tests/run
```

The first command installs the package and runs the main job: the libraries of the macro `afm_n20_xp5_a_nand2xp5_r` and of its chain cell at tt 0.70 V, tt 0.50 V and ss 0.63 V, and the path checks. It ends with a table of the path checks, OpenSTA against ngspice for each library and edge, and took 185 s on two cores from an empty build, 302 CPU-s with its ngspice and OpenSTA runs (`taskset -c 0,1 afmatch liberty requests/ci.toml` under `/usr/bin/time` in a fresh clone of b864b3f on 2026-12-22, the pip install not counted). The studies of the same request follow as their own commands, each with its report in `reports/`:

```sh
afmatch mis requests/ci.toml        # the skew sweep at the join gates and the late and early views
afmatch vddfit requests/ci.toml     # the line's delay against VDD and the fit of Equation (4)
afmatch sigma requests/ci.toml      # the sigma of the macro delay against a Monte Carlo
```

`afmatch run requests/ci.toml` runs the main job and all three, as the tests do. The second installs the test tools and passes the tests: pytest, `requests/first_cells.toml`, `requests/ci.toml` and the SRBDHF benchmark `tests/cases/srbdhf/request.toml` from a clean build folder, `signoff run` whole on `signoff/kitcells.toml`, `signoff/chain.toml`, `signoff/macro.toml`, `signoff/bench.toml` and `signoff/bench_chain.toml` (the benchmark's macro and chain-cell libraries at tt 0.60 and 0.80 V), and the open-item check on `signoff/pending`. The macro's configurations declare our pin capacitance with `[models] differs`, because `afmatch time` holds it to its own definition, and every kit-cell library is judged in a configuration of its own, where `signoff` compares pin capacitance. `.ci/run` calls the second command.

afmatch characterises the matched delay line of a bundled-data stage (a chain of NAND2 cells at fan-out one) and the gate that joins its request with another signal, as one hard macro on ASAP7. Every number in the written Liberty comes from our own ngspice runs on the kit's device models and its `.sp` cell netlists. No table is copied from a shipped library.

A request names kit cells, a macro, or both, with the flavour and the corners and their supply voltages (`doc/request.rst`). afmatch characterises the kit cells, and those of the macro, and writes one library per corner and voltage to `build/NAME/lib/kitcells_{flavour}_{corner}_{vdd}.lib`. For a macro it writes the gate-level Verilog and the transistor subcircuit (`build/NAME/verilog/`, `build/NAME/netlist/`), characterises the macro as one cell into `build/NAME/lib/afmatch_{flavour}_{corner}_{vdd}.lib`, and times the path from `req_in` to `req_out` in OpenSTA against ngspice. With `mis_gates` it sweeps the skew at those join gates (`afmatch mis`), and where the macro's own join gate is one of them it writes the late and early views beside the plain one, `build/NAME/lib/afmatch_{flavour}_{corner}_{vdd}_late.lib` and `_early.lib`, at each point of `mis_points`, by default the request's first point. With a `[vddfit]` table it sweeps the line's delay against VDD at tt and fits Equation (4) of the reference paper to it (`afmatch vddfit`). With `spread`, `seed` and `[sigma]` it computes the first-order sigma of the macro delay from sensitivities and checks it against a Monte Carlo (`afmatch sigma`). With `spread`, `seed` and `[srbdhf]` it runs the SRBDHF benchmark of the reference paper on the macro and two logic paths, and reports the setup and hold margins three ways with their sigmas and timing yield (`afmatch srbdhf`).

| command | does |
|---|---|
| `afmatch characterise REQUEST` | kit-cell and macro libraries at every corner and voltage |
| `afmatch macro REQUEST` | the macro's Verilog and netlist only |
| `afmatch time REQUEST` | the macro's Verilog and netlist, and the path checks; exit 1 on a miss |
| `afmatch mis REQUEST` | at each point of `mis_points`, the skew sweep at the join gates, its side model and playback, and the late and early views with their check, which are left out of `build/NAME/lib/` at a point that misses; exit 1 on a miss |
| `afmatch vddfit REQUEST` | the VDD sweep of the line, the fit of Equation (4) and its check at the voltages that the fit did not use; exit 1 on a miss |
| `afmatch sigma REQUEST` | the sensitivities of the macro delay, Equation (10) and the 100-sample Monte Carlo check on three cases; exit 1 on a miss |
| `afmatch srbdhf REQUEST` | the benchmark's paths in ngspice and OpenSTA, the model's, the margins, their sigmas and yields, and the setup margin's Monte Carlo; exit 1 when an OpenSTA path misses |
| `afmatch liberty REQUEST` | `characterise`, then `time`, and the table of the path checks; exit 1 on a miss |
| `afmatch run REQUEST` | `liberty`, then `mis` where the request names `mis_gates`, then `vddfit` where it has a `[vddfit]` table, then `sigma` where it has a `[sigma]` table, then `srbdhf` where it has an `[srbdhf]` table, and the table of the path checks at the end |

A request is refused with one line that names its file and key, and exit status 1, before anything is written (`doc/request.rst`). The run ends with the table of the path checks. When the only miss is on the kit's shipped tables, its last line says that our libraries were written and passed, and where they are. `build/NAME/lib/` holds only the libraries that the last run of the request wrote; the others are moved to `build/NAME/previous/` with one line, and nothing is deleted. A report names the request file that wrote it, and a request file of the same name that is not that file is refused rather than overwrite it.

An interrupt (Ctrl-C, or SIGINT to the afmatch process alone) kills the live ngspice runs and ends with one line and exit status 130. An afmatch killed outright takes its ngspice with it. Finished runs stay in `build/runs`, and a rerun resumes from them. A finished result carries its run key and a digest of its content; one that is damaged, or that belongs to another deck, is moved to `build/runs/damaged/` with one line, and its deck runs again. Before it moves or runs anything, a command checks that its build folders can be written, that ngspice and sta start, and that the kit loads (`doc/method/runs.rst`).

## Tools

| tool | use |
|---|---|
| ngspice 45 with `bsimcmg.osdi` | every simulation, one process and one thread per run |
| OpenSTA (`sta`) | times the macro with the kit's tables and ours, and writes the path deck (`write_path_spice`) |
| Yosys | reads the written Liberty and maps a small design with it in the tests |
| `signoff` | the project's sign-off, run by `tests/run` |
| ASAP7 in `$PDK_ROOT/asap7` and its NLDM Liberty in `$FLOW_HOME/platforms/asap7/lib/NLDM` | cell netlists, device models, the Liberty header and index grids |

`signoff` is the sign-off for this project. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and no release is cut while that list holds a row.

## Method

The method is described stage by stage in the notes of `doc/method/`, which `doc/method/index.rst` lists. The notes follow the order in which `afmatch run` calls the stages, and `runs.rst` covers the ngspice runs that all of them share.

| note | covers |
|---|---|
| `kit_cells.rst` | kit-cell characterisation: header and grid, netlist copy, input edge, decks, refinement, side states, pin capacitance |
| `macro.rst` | the macro's instances, grid, segments, join arcs and library |
| `path_checks.rst` | the OpenSTA path checks against ngspice, the macro's pin-capacitance check and the libraries left out on a miss |
| `mis.rst` | the skew sweep at the join, side model, playback, and the late and early views with their check |
| `vddfit.rst` | the line's delay against VDD and the fit of Equation (4) |
| `sigma.rst` | the first-order sigma of the macro delay and its Monte Carlo check |
| `srbdhf.rst` | the SRBDHF benchmark, its margins, sigmas and yields |
| `runs.rst` | result folders under `build/runs/`, their key, their reuse and failed runs |

## Results

The figures below are from `tests/run` in a fresh clone of 2d0e793 under `.ci/run` on 2026-12-22, except the CPU time, which is from the runs that its row names.

| figure | value | run |
|---|---|---|
| median error against the kit's tables of the five join gates, R at tt 0.70 V, 6,860 entries | 3.43% (bound 25%, our goal 3%) | `signoff run signoff/kitcells.toml`, `reference` |
| furthest cell | NOR2xp33_ASAP7_75t_R, 3.68% | the same run |
| delay and slew against ngspice, on and between grid points | 294 of 294 items within 5% or 2 ps | the same run, `arcs` |
| CPU time of the kit-cell job, five join gates | 884 CPU-s for 7,182 points (2,646 on the grid, 4,536 interval middles for refinement, none added), and 5.1 CPU-s of ngspice for the 54 driven-pin runs and the chain-edge run that pin capacitance added since | `AFMATCH_WORKERS=1 afmatch characterise requests/first_cells.toml` from an empty `build/` on 2026-12-21; `characterise.driven_slews` alone on the same jobs, one worker, on 2026-12-22 |
| NAND2xp5 median error against the kit's tables, tt 0.70 V and ss 0.63 V, 392 entries each | 3.35% and 4.50% (bound 25%, goal 10%) | `signoff run signoff/chain.toml`, `reference` |
| NAND2xp5 delay and slew against ngspice at tt 0.70 V, tt 0.50 V and ss 0.63 V | 54 of 54 items within 5% or 2 ps | the same run, `arcs` |

The macro's figures come from `tests/run` on the same day, the run counts from `AFMATCH_WORKERS=1 python3 -m afmatch.run_counts` on 2026-12-20 (`reports/macro_run_counts.md`).

| figure | value | run |
|---|---|---|
| macro delay and slew against ngspice through its own subcircuit, tt 0.70 V, tt 0.50 V and ss 0.63 V, on and between grid points | 48 of 48 items (24 delays, 24 slews) within 5% or 2 ps; pin capacitance is declared as our own definition (`[models] differs`) and not compared there | `signoff run signoff/macro.toml`, `arcs` |
| macro input pin capacitance against the lumped load that gives a NAND2xp5 chain stage driving the real pin the same delay, `req_in` and `join_b`, both edges, at the same three points | 12 of 12 within 4%, the furthest −0.47% (`req_in` falling at tt 0.50 V) | `afmatch time requests/ci.toml` (`reports/ci_timing.md`) |
| `join_b` written with twice its capacitance (`tests/faults/join_capacitance_doubled.patch`) | caught by the pin-capacitance check of `afmatch time` | `signoff run signoff/macro.toml`, `faults` |
| chain-one-short fault | caught by `signoff` logic and by `afmatch time` | the same run, `faults` |
| front run stopped once stage 5 alone has settled (`tests/faults/front_stop_stage5.patch`) | caught by the pin-B front-deck test of `tests/test_segments.py`, `measure l49 ... out of interval` | the same run, `faults` |
| segment sum against whole transients, 49 grid points and both edges at tt 0.70 V | 0.013 ps in delay, 0.006 ps in transition | `python3 -m afmatch.run_counts` |
| CPU of the `req_in` table, segments against whole transients | 28.7 s against 584.7 s (1/20, goal 1/10) | the same run |
| MIS playback of the five join gates at unseen skews, NAND2xp5 also off the grid in slew and load | 55 of 55 points within 5% of the delay from the deciding input or 2 ps; the furthest +3.99 ps against 8.27 ps (NAND2xp5 both falling, 240 ps, 34.56 fF, +26.25 ps) | `afmatch mis requests/ci.toml` (`reports/ci_mis.md`) |
| MIS playback of the five join gates swept on the full 7 × 7 grid (`requests/mis_full.toml`), each played back off the grid in slew and load, inside it and in its last interval, outside CI | 61 of 61 points within 5% of the delay from the deciding input or 2 ps; the furthest +4.46 ps against 8.32 ps (OAI21xp5 A1 and B both falling with A2 low, 240 ps, 34.56 fF, +16.25 ps); the smallest +s against −s gap 9.65 ps | `afmatch mis requests/mis_full.toml` on 2026-12-22 (`reports/mis_full_mis.md`) |
| mirrored skew axis of the side model | caught by the MIS playback | `signoff run signoff/macro.toml`, `faults` |
| late and early views of `afm_n20_xp5_a_nand2xp5_r` at tt 0.70 V against a direct transistor sweep of the window, join arc off the grid in slew and load, request arc off the grid in load | 32 of 32 entries, delay and transition, within 5% or 2 ps; the furthest −4.28 ps against 7.74 ps (early `join_b` rise delay at 240 ps and 34.56 fF) | `afmatch mis requests/ci.toml` (`reports/ci_mis.md`) |
| direct output times of that sweep between the early and late arrivals built from the views, join-pin slews up to the 80 ps limit | 320 of 320; the closest 0.18 ps inside the late arrival (NAND2xp5 both rising, 80 ps, 34.56 fF, +1.34 ps); before the views' interpolation margin, 0.11 ps at 8.64 fF and +1.33 ps | `afmatch mis requests/ci.toml` on 2026-12-22 (`reports/ci_mis.md`) |
| the views' interpolation margin applied on the wrong side (`tests/faults/margin_wrong_side.patch`) | caught by the view check: 86.47 ps against a late arrival of 85.06 ps at 80 ps, 8.64 fF, +1.33 ps | `signoff run signoff/macro.toml`, `faults`; the figure from `afmatch mis requests/ci.toml` on a patched copy on 2026-12-22 |
| OpenSTA with the late view as `-max` and the early as `-min` against the whole macro in ngspice, both inputs rising with the join 9.78 ps ahead of the request at the join gate, and both falling with the join 10.19 ps behind it | 217.26 ps ≤ 234.08 ps ≤ 241.06 ps rising and 208.71 ps ≤ 218.52 ps ≤ 255.37 ps falling, no warning; falling, the earlier input decides and STA takes the later arrival, `join_b`'s, so the late arrival lies 36.85 ps over ngspice | `afmatch mis requests/ci.toml` on 2026-12-22 (`reports/ci_mis.md`) |
| wall time of `.ci/run` with the MIS sweep, the late and early views, the VDD fit, the sigma study and the SRBDHF benchmark, on two cores | 2,013 s (limit 3,600 s), pytest 964 passed; 1,977 s at 3ae7550 before the run key, the machine check and the request limits | a fresh clone of b77da67 under `taskset -c 0,1` with an empty HOME on 2026-12-22, with other afmatch runs on the machine's other cores for part of it |

The path checks of `afmatch run requests/ci.toml` on the same day, for the macro `afm_n20_xp5_a_nand2xp5_r` with a 25 ps input transition and a 3 fF load (`reports/ci_timing.md` names each run):

| point | kit's tables against `write_path_spice` deck, rise / fall | our kit-cell libraries against the macro subcircuit, rise / fall | our macro library against the same run, rise / fall |
|---|---|---|---|
| tt 0.70 V | +3.62% / +4.04% | −1.79% / −0.74% | −0.06% / +0.92% |
| tt 0.50 V | not run, not a kit corner | −4.68% / −3.39% | +0.01% / +1.24% |
| ss 0.63 V | +1.36% / +1.92% | −2.57% / −1.88% | −0.03% / +0.54% |

Every bound is 10%, and our goal for the shipped-table check is 5%. Our kit-cell libraries lie 0.7% to 4.7% under ngspice on the chain, and the macro library, whose segments are the chain's own edges, within 1.3%. Before the pin capacitance became the charge to the input threshold, the same check gave +6.8% to +9.9%, and with that charge taken at the kit's fastest slew of 5 ps (before issue 31) −5.15% to −1.40%. `python3 tests/cases/review/stage_probe.py` takes stage 5 of a NAND2xp5 chain at tt 0.70 V, input rising with the chain's own 13.17 ps slew. With the library of 2026-12-20, whose pin capacitance of 0.471 fF was the charge over the whole swing, it found 9.29 ps in the chain and 9.85 ps with stage 6 replaced by that capacitance. With today's sample (0.389 fF), run on 2026-12-22, the lumped load gives 9.30 ps, so the load stands for the next stage. The driver waveform's shape is what is left at that stage: with stage 6 as the load, the driver waveform at the same slew gives 9.70 ps against the chain's 9.29 ps, and our table gives 9.63 ps. At R ff 0.77 V on the library run's tables of 2026-12-21 (`--corner ff --vdd 0.77 --library build/library_r/lib/kitcells_R_ff_0p77.lib`) the chain gave 6.57 ps, the lumped load 6.56 ps and our table 6.78 ps. Per stage our table lies about 3% over the chain, yet on whole paths our kit-cell libraries come out short of ngspice, most at low voltage (−5.71% with `req_in` rising on the R xp5 line at tt 0.45 V in the DVS library run below, 2026-12-22), so the probe does not account for the sign of the path error, and no run has isolated it. A pure chain carries the lumped load at every stage, so with the whole-swing capacitance the SRBDHF logic paths missed the 10% bound (+11.53% on the five-stage path at tt 0.70 V, falling input, from `python3 tests/cases/review/path_probe.py` on the tt 0.70 V sample of 47edec9, run on 2026-12-21). Today's sample gives −1.51% to +0.60% (`python3 tests/cases/review/path_probe.py lib/samples/kitcells_R_tt_0p70.lib`, 2026-12-22).

The library run builds every flavour and NAND2 drive at the kit's three corners, and the xp5 macro with its kit cells at the DVS voltages 0.45 to 0.65 V at tt, outside CI, with one command:

```sh
sh requests/library/run
```

It runs `afmatch run` on each request of `requests/library/` and `signoff run` whole on each `signoff/library_*.toml`, and writes `reports/library.md` from their results. There is one request and two configurations per flavour and drive, all written by `python3 requests/library/write.py`: `library_NAME.toml` judges the macro, with our pin capacitance declared as our own definition, and `library_NAME_cells.toml` judges the kit cells, where `signoff` compares pin capacitance. Each request holds the macro `afm_n20_{drive}_a_nand2xp5_{flavour}` with its chain cell and join gate as kit cells, at tt 0.70 V 25 C, ss 0.63 V 100 C and ff 0.77 V 0 C (the kit headers' operating conditions), with the path checks and the macro's pin-capacitance check. The xp5 request of each flavour (`library_r.toml`, `library_l.toml`, `library_sl.toml`) also holds the other four join gates, and sweeps the skew at the NAND2xp5 join with the late and early views at all three corners (`mis_points`). The DVS request of each flavour (`library_r_dvs.toml`, `library_l_dvs.toml`, `library_sl_dvs.toml`) holds the same cells and views at tt 25 C at 0.45, 0.50, 0.55, 0.60 and 0.65 V, where the kit ships no tables, so there is no kit median and the shipped-table check is reported as not run. ngspice runs on the local pool (`AFMATCH_WORKERS`, by default one run per core), and a second start resumes from the finished runs in `build/runs`. On 2026-12-22 the whole script took 56 minutes on six cores, with the grids of every kit cell and macro in `build/runs` from an earlier `afmatch characterise` of the same requests on the same day and the new driven-pin, pin-load and path runs made afresh. The tables are that run's (`reports/library.md`, `reports/library_*_timing.md`), with `signoff run signoff/library_l.toml` repeated once the L sample of `lib/samples/` had been renewed (its first run failed only `rebuilt`, on the capacitance lines of the old sample). The run column names the request and the `signoff` configurations.

The xp5 macro at each point:

| point | kit median (bound 25%, goal 10%) | `arcs`, kit cells | `arcs`, macro | macro pin capacitance against the delay-matched load (bound 4%) | kit's tables against `write_path_spice` deck, rise / fall | our kit-cell libraries, rise / fall | our macro library, rise / fall | run |
|---|---|---|---|---|---|---|---|---|
| R tt 0.70 V 25 C | 3.43% | 294 of 294 | 16 of 16 | −0.32% (join_b rise) | +3.62% / +4.04% | −1.79% / −0.74% | −0.06% / +0.92% | `library_r`, 2026-12-22 |
| R ss 0.63 V 100 C | 4.60% | 294 of 294 | 16 of 16 | −0.24% (req_in fall) | +1.36% / +1.92% | −2.57% / −1.88% | −0.03% / +0.54% | `library_r`, 2026-12-22 |
| R ff 0.77 V 0 C | 2.31% | 294 of 294 | 16 of 16 | −0.41% (join_b rise) | +5.87% / +6.03% | −0.81% / −0.01% | −0.05% / +0.85% | `library_r`, 2026-12-22 |
| L tt 0.70 V 25 C | 2.69% | 294 of 294 | 16 of 16 | −0.60% (req_in rise) | +4.79% / +4.90% | −0.51% / −0.13% | −0.04% / +0.45% | `library_l`, 2026-12-22 |
| L ss 0.63 V 100 C | 3.77% | 294 of 294 | 16 of 16 | −0.18% (join_b rise) | +2.81% / +3.15% | −1.25% / −1.12% | −0.05% / +0.04% | `library_l`, 2026-12-22 |
| L ff 0.77 V 0 C | 1.96% | 294 of 294 | 16 of 16 | −1.81% (req_in rise) | +6.13% / +6.07% | +0.02% / +0.34% | −0.05% / +0.52% | `library_l`, 2026-12-22 |
| SL tt 0.70 V 25 C | 2.22% | 294 of 294 | 16 of 16 | −2.30% (req_in rise) | +5.93% / +5.89% | +0.86% / +0.69% | −0.04% / +0.05% | `library_sl`, 2026-12-22 |
| SL ss 0.63 V 100 C | 3.17% | 294 of 294 | 16 of 16 | −1.68% (req_in rise) | +4.25% / +4.42% | +0.62% / +0.45% | −0.03% / −0.06% | `library_sl`, 2026-12-22 |
| SL ff 0.77 V 0 C | 1.76% | 294 of 294 | 16 of 16 | −2.65% (req_in rise) | +6.76% / +6.57% | +1.10% / +0.91% | −0.04% / +0.11% | `library_sl`, 2026-12-22 |

Every drive, each row the range over the three corners and both `req_in` edges, and for the pin capacitance the furthest entry over every input pin and edge:

| flavour | drive | kit median | `arcs`, kit cells | `arcs`, macro | macro pin capacitance | kit's tables | our kit-cell libraries | our macro library | run |
|---|---|---|---|---|---|---|---|---|---|
| R | xp33 | 2.11% to 4.57% | 108 of 108 | 48 of 48 | −0.80% (req_in rise) | +0.35% to +5.28% | −2.58% to −0.15% | −0.02% to +0.94% | `library_r_xp33`, 2026-12-22 |
| R | xp5 | 2.31% to 4.60% | 882 of 882 | 48 of 48 | −0.41% (join_b rise) | +1.36% to +6.03% | −2.57% to −0.01% | −0.06% to +0.92% | `library_r`, 2026-12-22 |
| R | xp67 | 2.11% to 4.50% | 108 of 108 | 48 of 48 | +0.66% (req_in rise) | +2.60% to +7.13% | −4.75% to −0.95% | −0.08% to +1.81% | `library_r_xp67`, 2026-12-22 |
| R | x1 | 2.07% to 4.49% | 108 of 108 | 48 of 48 | +1.18% (req_in rise) | +2.06% to +6.35% | −4.15% to −0.66% | −0.09% to +1.81% | `library_r_x1`, 2026-12-22 |
| R | x1p5 | 1.99% to 4.46% | 108 of 108 | 48 of 48 | +1.67% (req_in rise) | +2.08% to +6.31% | −3.52% to +0.04% | −0.10% to +1.45% | `library_r_x1p5`, 2026-12-22 |
| R | x2 | 2.04% to 4.46% | 108 of 108 | 48 of 48 | +1.99% (req_in rise) | +2.24% to +6.37% | −3.37% to +0.12% | −0.11% to +1.67% | `library_r_x2`, 2026-12-22 |
| L | xp33 | 1.82% to 3.63% | 108 of 108 | 48 of 48 | −2.10% (req_in rise) | +1.80% to +5.13% | −1.39% to +0.13% | −0.02% to +0.53% | `library_l_xp33`, 2026-12-22 |
| L | xp5 | 1.96% to 3.77% | 882 of 882 | 48 of 48 | −1.81% (req_in rise) | +2.81% to +6.13% | −1.25% to +0.34% | −0.05% to +0.52% | `library_l`, 2026-12-22 |
| L | xp67 | 1.78% to 3.60% | 108 of 108 | 48 of 48 | +1.61% (req_in rise) | +3.65% to +6.97% | −3.34% to −0.69% | −0.07% to +1.11% | `library_l_xp67`, 2026-12-22 |
| L | x1 | 1.82% to 3.59% | 108 of 108 | 48 of 48 | +2.24% (req_in rise) | +3.31% to +6.31% | −2.73% to +0.06% | −0.08% to +1.11% | `library_l_x1`, 2026-12-22 |
| L | x1p5 | 1.97% to 3.45% | 108 of 108 | 48 of 48 | +1.58% (req_in rise) | +3.57% to +6.46% | −1.34% to +1.38% | −0.09% to +0.86% | `library_l_x1p5`, 2026-12-22 |
| L | x2 | 1.81% to 3.54% | 108 of 108 | 48 of 48 | −1.94% (req_in rise) | +3.62% to +6.61% | −1.19% to +1.53% | −0.09% to +1.00% | `library_l_x2`, 2026-12-22 |
| SL | xp33 | 1.60% to 3.01% | 108 of 108 | 48 of 48 | −3.21% (req_in rise) | +3.76% to +5.96% | +0.25% to +0.84% | −0.04% to +0.12% | `library_sl_xp33`, 2026-12-22 |
| SL | xp5 | 1.76% to 3.17% | 882 of 882 | 48 of 48 | −2.65% (req_in rise) | +4.25% to +6.76% | +0.45% to +1.10% | −0.06% to +0.11% | `library_sl`, 2026-12-22 |
| SL | xp67 | 1.56% to 2.96% | 108 of 108 | 48 of 48 | −1.45% (req_in rise) | +5.65% to +8.28% | −1.25% to +0.04% | −0.06% to +0.39% | `library_sl_xp67`, 2026-12-22 |
| SL | x1 | 1.66% to 2.97% | 108 of 108 | 48 of 48 | −1.40% (req_in rise) | +4.84% to +7.38% | −0.65% to +0.79% | −0.06% to +0.37% | `library_sl_x1`, 2026-12-22 |
| SL | x1p5 | 1.90% to 2.96% | 108 of 108 | 48 of 48 | −1.85% (req_in rise) | +4.90% to +7.38% | +0.94% to +2.48% | −0.09% to +0.25% | `library_sl_x1p5`, 2026-12-22 |
| SL | x2 | 1.62% to 2.92% | 108 of 108 | 48 of 48 | −2.19% (req_in rise) | +5.12% to +7.68% | +1.09% to +2.35% | −0.09% to +0.31% | `library_sl_x2`, 2026-12-22 |

Every path check passes at all 54 points, every kit-cell arc and every macro arc, and every written macro input capacitance lies within 4% of its delay-matched load (the furthest −3.21%, `req_in` rising on the SL NAND2xp33 line at ff). All 36 configurations end SIGNOFF PASS. Each macro configuration catches the chain-one-short fault in `logic` and in `afmatch time`, and each kit-cell configuration of a drive other than xp5 the netlist copy that keeps the kit's 10 micro-ohm resistors (`tests/faults/milliohm_resistors_kept.patch`). No library was left out. Taking the charge at the slew that a NAND2xp5 stage gives into the pin moved our kit-cell libraries' path errors up by 0.31 to 5.48 points against the library run of 2026-12-21, most on the larger drives (SL NAND2x1p5 from −4.54% to −2.19% then to +0.94% to +2.48% now), and they now lie between −4.75% and +2.48% over the 54 points. At R ff 0.77 V, the hold corner, our kit-cell library times the xp5 macro −0.81% and −0.01%. Finding R19 measured +10.35% there for `req_in` falling while CI's tt 0.70 V point gave +9.91%, which dates it before the pin capacitance became the charge to the input threshold. This run did not repeat the older library at ff. The L and SL xp5 macro libraries at tt 0.70 V are committed as `lib/samples/afmatch_L_tt_0p70.lib` and `lib/samples/afmatch_SL_tt_0p70.lib`, which `signoff` compares with the rebuilt ones and `tests/test_macro_liberty.py` reads with OpenSTA and Yosys. In OpenSTA the path is shorter the lower the threshold: SL under L under R.

The DVS voltages and the late and early views were built by the same script's steps run one by one on 2026-12-22, outside CI: `afmatch liberty` on each `library_*_dvs.toml` (two workers each), then `afmatch mis` on the three DVS and the three xp5 requests, then `signoff run` whole on the six DVS configurations, and `python3 -m afmatch.library_report` (`reports/library.md`, `reports/library_*_dvs_timing.md`, `reports/library_*_mis.md`). The signoff configurations of the kit corners were not run again. At each DVS voltage, with the MIS columns at 80 ps for the join pin (the limit) and 2.88 fF, both inputs switching with the join 10 ps from the request on the side where the request decides:

| point | `arcs`, kit cells | `arcs`, macro | macro pin capacitance | our kit-cell libraries, rise / fall | our macro library, rise / fall | late and early view entries within 5% or 2 ps of a direct sweep | OpenSTA early / ngspice / late, `req_in` rising (ps) | the same, falling (ps) | signoff, macro / kit cells |
|---|---|---|---|---|---|---|---|---|---|
| R tt 0.45 V 25 C | 294 of 294 | 16 of 16 | −0.47% (req_in fall) | −5.71% / −4.44% | +0.01% / +1.30% | 32 of 32, furthest +1.27 ps (bound 10.50) | 650.2 / 668.8 / 678.9 | 614.1 / 637.6 / 688.5 | PASS / PASS |
| R tt 0.50 V 25 C | 294 of 294 | 16 of 16 | −0.47% (req_in fall) | −4.68% / −3.39% | +0.01% / +1.24% | 32 of 32, furthest −0.56 ps (bound 3.26) | 457.5 / 477.8 / 487.9 | 434.4 / 453.4 / 500.9 | PASS / PASS |
| R tt 0.55 V 25 C | 294 of 294 | 16 of 16 | −0.42% (req_in fall) | −3.82% / −2.55% | −0.01% / +1.17% | 32 of 32, furthest −0.63 ps (bound 2.54) | 352.6 / 373.0 / 382.7 | 336.0 / 351.5 / 396.9 | PASS / PASS |
| R tt 0.60 V 25 C | 294 of 294 | 16 of 16 | −0.38% (req_in fall) | −3.22% / −1.97% | −0.03% / +1.08% | 32 of 32, furthest −3.92 ps (bound 9.85) | 288.7 / 308.4 / 317.7 | 276.0 / 289.0 / 333.0 | PASS / PASS |
| R tt 0.65 V 25 C | 294 of 294 | 16 of 16 | −0.28% (req_in fall) | −2.56% / −1.40% | −0.05% / +0.99% | 32 of 32, furthest −4.38 ps (bound 8.64) | 246.7 / 265.0 / 273.8 | 236.4 / 247.6 / 289.3 | PASS / PASS |
| L tt 0.45 V 25 C | 294 of 294 | 16 of 16 | −0.43% (req_in fall) | −3.95% / −3.19% | −0.01% / +0.59% | 32 of 32, furthest +1.51 ps (bound 6.11) | 360.6 / 379.5 / 388.8 | 345.4 / 361.0 / 406.2 | PASS / PASS |
| L tt 0.50 V 25 C | 294 of 294 | 16 of 16 | −0.38% (req_in fall) | −3.34% / −2.58% | −0.04% / +0.55% | 32 of 32, furthest −3.75 ps (bound 10.02) | 286.8 / 305.0 / 313.8 | 275.5 / 288.3 / 331.8 | PASS / PASS |
| L tt 0.55 V 25 C | 294 of 294 | 16 of 16 | −0.27% (req_in fall) | −2.62% / −1.92% | −0.05% / +0.51% | 32 of 32, furthest −4.34 ps (bound 8.60) | 240.3 / 257.0 / 265.3 | 231.4 / 242.1 / 283.0 | PASS / PASS |
| L tt 0.60 V 25 C | 294 of 294 | 16 of 16 | −0.27% (join_b rise) | −1.76% / −1.16% | −0.06% / +0.49% | 32 of 32, furthest −4.23 ps (bound 7.58) | 208.8 / 224.0 / 231.6 | 201.4 / 210.7 / 248.9 | PASS / PASS |
| L tt 0.65 V 25 C | 294 of 294 | 16 of 16 | −0.29% (join_b rise) | −1.07% / −0.59% | −0.05% / +0.47% | 32 of 32, furthest −3.90 ps (bound 6.82) | 186.3 / 200.2 / 207.1 | 180.0 / 188.3 / 223.9 | PASS / PASS |
| SL tt 0.45 V 25 C | 294 of 294 | 16 of 16 | +0.29% (req_in rise) | −2.19% / −2.02% | −0.05% / +0.01% | 32 of 32, furthest −4.20 ps (bound 8.65) | 239.1 / 254.3 / 262.1 | 230.7 / 241.0 / 280.8 | PASS / PASS |
| SL tt 0.50 V 25 C | 294 of 294 | 16 of 16 | −0.19% (join_b rise) | −1.32% / −1.26% | −0.05% / +0.01% | 32 of 32, furthest −4.10 ps (bound 7.49) | 204.3 / 218.2 / 225.2 | 197.6 / 206.3 / 243.5 | PASS / PASS |
| SL tt 0.55 V 25 C | 294 of 294 | 16 of 16 | −0.37% (req_in rise) | −0.54% / −0.56% | −0.04% / +0.03% | 32 of 32, furthest −3.75 ps (bound 6.65) | 180.4 / 193.0 / 199.4 | 174.7 / 182.3 / 216.9 | PASS / PASS |
| SL tt 0.60 V 25 C | 294 of 294 | 16 of 16 | −1.10% (req_in rise) | +0.08% / −0.02% | −0.04% / +0.04% | 32 of 32, furthest −3.36 ps (bound 6.03) | 163.1 / 174.7 / 180.7 | 158.2 / 165.0 / 197.9 | PASS / PASS |
| SL tt 0.65 V 25 C | 294 of 294 | 16 of 16 | −2.09% (req_in rise) | +0.53% / +0.39% | −0.04% / +0.05% | 32 of 32, furthest −3.00 ps (bound 5.56) | 150.3 / 161.1 / 166.7 | 145.9 / 152.1 / 183.0 | PASS / PASS |

Every path and pin-capacitance check passes at all 15 points, every kit-cell and macro arc, and all six configurations end SIGNOFF PASS. Our kit-cell libraries time the R line furthest short at 0.45 V (−5.71%, `req_in` rising), the trend that the stage probe above does not explain. In every configuration the chain-one-short fault is caught by `logic` and by `afmatch time`, whose OpenSTA edge check now runs on our kit-cell library at every point; before, it ran only on the kit's tables at the kit corners, so at 0.45 V the fault stopped the command in the macro path deck instead, and signoff's `faults` failed on the missing message. Every MIS playback point passes, 4 to 8 per point (fewer at R 0.45 and 0.50 V, where fewer skews put +s and −s more than twice the bound apart), and 320 of 320 direct output times lie between the views' arrivals at each point. With `req_in` falling both inputs fall, the earlier decides, and STA takes the later arrival, so the late arrival lies 30.90 to 50.83 ps over ngspice.

The late and early views at the kit corners, from the same `afmatch mis` runs on the xp5 requests (`reports/library_r_mis.md`, `reports/library_l_mis.md`, `reports/library_sl_mis.md`):

| point | view entries within 5% or 2 ps | OpenSTA early / ngspice / late, `req_in` rising (ps) | the same, falling (ps) |
|---|---|---|---|
| R tt 0.70 V 25 C | 32 of 32, furthest −4.28 ps (bound 7.74) | 217.3 / 234.1 / 242.2 | 208.7 / 218.5 / 257.7 |
| R ss 0.63 V 100 C | 32 of 32, furthest +1.56 ps (bound 5.92) | 330.1 / 347.5 / 356.2 | 314.7 / 327.9 / 370.3 |
| R ff 0.77 V 0 C | 32 of 32, furthest −3.38 ps (bound 9.28) | 155.5 / 169.6 / 176.4 | 150.4 / 157.4 / 191.3 |
| L tt 0.70 V 25 C | 32 of 32, furthest −3.53 ps (bound 6.26) | 169.6 / 182.4 / 188.8 | 164.1 / 171.6 / 205.4 |
| L ss 0.63 V 100 C | 32 of 32, furthest −3.56 ps (bound 9.02) | 243.5 / 258.0 / 265.5 | 234.0 / 243.7 / 281.5 |
| L ff 0.77 V 0 C | 32 of 32, furthest −2.59 ps (bound 4.46) | 127.8 / 138.2 / 143.5 | 124.4 / 130.1 / 158.9 |
| SL tt 0.70 V 25 C | 32 of 32, furthest −2.71 ps (bound 5.20) | 140.7 / 150.8 / 156.1 | 136.7 / 142.4 / 171.8 |
| SL ss 0.63 V 100 C | 32 of 32, furthest −3.38 ps (bound 7.42) | 194.3 / 206.3 / 212.6 | 187.6 / 194.7 / 228.4 |
| SL ff 0.77 V 0 C | 32 of 32, furthest −2.02 ps (bound 3.75) | 110.3 / 118.6 / 123.3 | 107.8 / 112.2 / 138.0 |

Every playback point, view entry and direct output time passes at all nine. The first `afmatch mis` runs of these 24 points, without the views' interpolation margin (`doc/method/mis.rst`), put one direct output time past the late arrival at eight of them, each NAND2xp5 both rising at the 80 ps limit and 8.64 fF, 1.3 ps after zero skew: by 0.02 ps at L tt 0.65 V, 0.08, 0.25 and 0.28 ps at SL tt 0.55, 0.60 and 0.65 V, 0.17 and 0.26 ps at L and SL tt 0.70 V, and 0.32 and 0.09 ps at L and SL ff 0.77 V. The delay there is concave in load between 5.76 and 11.52 fF, so STA's linear interpolation fell short of the maximum at the middle. With the margin the closest direct time lies 0.11 ps inside the late arrival (R tt 0.50 V, 34.56 fF), and the views at those points were written.

On requests unlike CI's, `afmatch mis` on 2026-12-22 ran the views at an odd length and at two points. `tests/cases/mis/l19.toml` (R, 19 stages, NAND2xp5 join, tt 0.70 V), where the last stage and the join pin switch against `req_in`, gives OpenSTA early / ngspice / late 197.27 / 207.03 / 246.23 ps with `req_in` rising and 209.61 / 226.38 / 234.66 ps falling (`reports/mis_l19_mis.md`). `tests/cases/mis/sl19_nor2_b.toml` (SL, 19 stages on chain pin B, NOR2xp33 join, tt 0.55 V and ff 0.77 V) gives 179.21 / 195.56 / 203.11 and 161.59 / 171.45 / 210.21 ps at tt 0.55 V and 106.78 / 118.82 / 124.74 and 99.54 / 105.20 / 134.45 ps at ff 0.77 V (`reports/mis_sl19_nor2_b_mis.md`). Every playback point, view entry and direct output time passes on both. The whole-macro run that places the join pin first held the join pin at its final level, which for a falling join pin on a NAND2 holds the output high, so at length 19 the run failed on its measurement; it now holds the pin where it does not control the output, as the single-input runs do. `afmatch liberty` on the SL request passes our libraries' checks, while the kit's shipped tables time its pin-B line +13.75% and +13.42% at ff 0.77 V, under `afmatch:miss:kit_liberty/pin_b_capacitance`.

Chains of NAND2xp67 and larger converge since the netlist copy writes the kit's 10 micro-ohm resistors as 0 V sources (`doc/method/kit_cells.rst`). The join arcs hold the join gate alone, so the six drives' macros share their runs at each flavour and point, and their `join_b` tables came out identical to the xp5 macro's. The kit cells of each request share their decks with every other request that holds the same cell at the same point. Every drive's chain cell names the same template at each point, so the macros share a grid: 0.72 to 46.08 fF at eight points and 1.44 to 92.16 fF at R ff. `AFMATCH_WORKERS=2 python3 -m afmatch.run_counts --request requests/library/library_r_x1.toml --report reports/library_r_x1_run_counts.md` on 2026-12-21 compared the NAND2x1 macro's `req_in` table by segments with whole transients at R tt 0.70 V: the largest difference is 0.082 ps (0.033%) in delay and 0.026 ps (0.167%) in transition, against 0.013 ps and 0.006 ps for xp5, all within the arc bound, at 1/20 of the whole-transient CPU time as for xp5.

On a request unlike CI's, `tests/cases/drives/l19_x2_b.toml` (L, a 19-stage NAND2x2 line on chain pin B with the NOR2xp33 join, tt 0.70 V and ff 0.77 V, and the VDD sweep at tt), `afmatch run` on 2026-12-21 (`reports/drives_l19_x2_b_timing.md`, `reports/drives_l19_x2_b_vddfit.md`) ran every deck. Our kit-cell libraries time the path −4.42% to −3.58% and our macro library −0.20% to −0.15%. The VDD fit passes, −3.67% at 1.00 V with `req_in` falling. The kit's shipped tables time it +12.28% and +12.20% at tt and +14.96% and +14.57% at ff, past the check's 10%, so `afmatch run` exits 1 there, as on the other pin-B lines under `afmatch:miss:kit_liberty/pin_b_capacitance`.

The studies ran on the NAND2x1 line too, `tests/cases/drives/r_x1_studies.toml` (R tt 0.70 V, the skew sweep at the NAND2xp5 join with the late and early views, and the sigma study with the spread of `requests/ci.toml`, seed 1), `afmatch run` on 2026-12-21 (`reports/drives_r_x1_mis.md`, `reports/drives_r_x1_sigma.md`). Every deck converged. Every MIS playback point and view entry passes, 320 of 320 direct output times lie between the views' arrivals, and OpenSTA with the late and early views gives 250.85 ps ≤ 267.77 ps ≤ 274.82 ps against the whole macro. The sigma check misses one entry: the request case with `req_in` falling, 12.888 ps from Equation (10) against 10.722 ps from the Monte Carlo (+20.20%, bound 20%). The sensitivities applied to the same draws give 10.689 ps, so the gap is between the draws' sample spread and the stated spread, as for xp5, whose same entry stands at +19.28%. It stands in `signoff/pending` as `afmatch:left_out:sigma/R_x1`.

Delay against VDD from `afmatch vddfit requests/vddfit_flavours.toml` on 2026-12-21 (`reports/vddfit_flavours_vddfit.md`), the 20-stage NAND2xp5 line at tt 25 C in each flavour, fitted at 0.50, 0.60, 0.70 and 0.80 V. The R figures are also those of `afmatch vddfit requests/ci.toml` in CI, whose sweep came out the same to the last digit.

| flavour | worst error at unseen voltages, 0.45 to 1.00 V (bound 5% or 2 ps) | worst from 0.45 to 0.90 V (our goal 2%) | floor | first voltage below the floor | result |
|---|---|---|---|---|---|
| R | −4.30% at 1.00 V, `req_in` falling | +3.19% at 0.45 V | 0.45 V | 0.40 V, +13.03% | pass |
| L | −5.17% at 1.00 V, `req_in` falling | −3.13% at 0.90 V | 0.40 V | 0.35 V, +17.70% | miss, `afmatch:left_out:vddfit/L` |
| SL | −5.89% at 1.00 V, `req_in` falling | −3.60% at 0.90 V | 0.40 V | 0.35 V, +14.50% | miss, `afmatch:left_out:vddfit/SL` |

The model runs low as the voltage rises past the fit voltages. At 1.00 V in R the fitted stage delays add up to 2.9% under the measured ones, and the line itself is 1.0% (rising input) and 1.4% (falling input) longer than 20 times the mean middle stage, which the prediction leaves out. Which end of the line adds that was not measured. With the fitted \|Vthp\| entering the prediction with its sign flipped (`tests/faults/threshold_sign.patch`, applied to a copy of the project and run with `afmatch vddfit requests/ci.toml` on 2026-12-21), the R prediction moves by 31% to 42% over 0.45 to 1.00 V.

Sigma of the macro delay from `afmatch sigma requests/ci.toml` on 2026-12-21 (`reports/ci_sigma.md`), at tt 0.70 V with `req_in` at 40 ps into 5.76 fF, seed 1. ASAP7 ships no statistics, so the request's spread is our own choice.

| case | Equation (10), rise / fall / mean (ps) | Monte Carlo, 100 runs (ps) | error | result (bound 20% or 0.5 ps, our goal 10%) |
|---|---|---|---|---|
| the request's spread: 15 mV, 15 mV, 0.5 nm; correlations +0.3, +0.2, +0.2 | 11.89 / 11.60 / 11.62 | 10.42 / 9.73 / 9.93 | +14.1% / +19.3% / +17.0% | pass |
| 20 mV on each threshold, correlation −0.8 | 6.25 / 6.80 / 5.43 | 5.73 / 6.25 / 4.79 | +9.0% / +8.8% / +13.4% | pass |
| the same, correlation +0.8 | 16.57 / 15.84 / 16.16 | 15.86 / 14.74 / 15.25 | +4.5% / +7.5% / +6.0% | pass |

The first-order sigma lies above the Monte Carlo sigma in every entry. Applied to the same 100 draws, the sensitivities give 10.26 / 9.66 / 9.82 ps for the request's spread, within 1.5% of the Monte Carlo, so most of the gap is the draws' own sampling error: with seed 1 the 100 normal draws have sample sigmas of 0.96, 0.88 and 0.89. The covariance term left out (`tests/faults/covariance_dropped.patch`) puts the −0.8 case 95% to 152% above the Monte Carlo sigma and the +0.8 case 17% to 21% below it.

The SRBDHF benchmark of CI from `afmatch run tests/cases/srbdhf/request.toml` in `tests/run` on 2026-12-22 (`reports/bench_srbdhf.md`): the R macro `afm_n20_xp5_a_nand2xp5_r` as the delay line, logic paths of 5 and 7 NAND2xp5, every path ending in one more NAND2xp5, inputs at 25 ps. ASAP7 ships no statistics, and the spread is that of `requests/ci.toml` (15 mV, 15 mV, 0.5 nm, correlations +0.3, +0.2, +0.2), seed 1. MS is the setup margin and MH the hold margin, each from ngspice, OpenSTA and the VDD model, and the last columns use the sigma from the margin's own sensitivities and, after the slash, the paper's sigma from independent paths.

| point | furthest OpenSTA path against ngspice (bound 10%) | MS ngspice / OpenSTA / model (ps) | MH ngspice / OpenSTA / model (ps) | MS mu/sigma | 1 − Y |
|---|---|---|---|---|---|
| tt 0.50 V | −5.00% (line through kit cells, rise) | 278.01 / 288.21 / 282.44 | 102.40 / 99.52 / 100.81 | 10.4 / 6.5 | 1.9e-25 / 3.8e-11 |
| tt 0.60 V | −3.53% (line through kit cells, rise) | 176.06 / 177.80 / 177.17 | 66.91 / 65.48 / 63.20 | 15.4 / 9.8 | 1.1e-53 / 7.1e-23 |
| tt 0.70 V | −2.16% (line through kit cells, rise) | 132.43 / 131.60 / 133.05 | 50.63 / 50.06 / 47.42 | 19.5 / 12.5 | 9.0e-85 / 6.1e-36 |
| tt 0.80 V | −1.22% (line through kit cells, rise) | 108.79 / 107.74 / 109.49 | 41.49 / 41.32 / 39.01 | 24.3 / 15.2 | 1.4e-111 / 1.1e-52 |
| ss 0.63 V | −2.79% (line through kit cells, rise) | 202.34 / 203.17 / none | 74.32 / 73.02 / none | 17.3 / 11.1 | 1.2e-64 / 7.9e-29 |

All 40 OpenSTA paths pass. The model is fitted at tt only, so it gives no margin at ss. At tt 0.70 V the 100-draw Monte Carlo of the setup margin has a sigma of 5.58 ± 0.40 ps against 6.79 ps from Equation (10) on the margin's own sensitivities (+21.5%) and 10.63 ps from independent paths. The own sensitivities applied to the same draws give 5.85 ps, so most of that gap is the draws' sampling error, as in the sigma study. Losses this small say only that the margins lie many sigma above zero. The normal model is not known to hold that far into its tail.

`python3 -m afmatch.srbdhf_faults tests/cases/srbdhf/request.toml` on 2026-12-21 (`reports/bench_srbdhf_faults.md`) applied both benchmark faults to copies. The chain-one-short copy stops before any ngspice run, because OpenSTA finds the line's output edge against the request's length. That fault is also a `[[fault]]` of `signoff/bench.toml`. The threshold-sign copy passes the benchmark, which gates no model margin, while its model setup margin moves by −137.06 ps (−48.5%) at tt 0.50 V. It stands in `signoff/pending` as a miss, and `afmatch vddfit` catches it.

The benchmark over every corner and DVS voltage from `afmatch run requests/srbdhf_dvs.toml` on 2026-12-22 (`reports/srbdhf_dvs_srbdhf.md`, `reports/srbdhf_dvs_timing.md`): R, the xp5 chain on pin A, tt, ss and ff at 0.45, 0.55, 0.63, 0.70, 0.77, 0.85, 0.92 and 1.00 V, 24 points. This is the library run of the benchmark. The L and SL flavours and the other drives of `requests/srbdhf_full.toml` wait for their kit-cell libraries and stand in `signoff/pending`.

| point | furthest OpenSTA path against ngspice (bound 10%) | MS ngspice / OpenSTA / model (ps) | MH ngspice / OpenSTA / model (ps) | MS mu/sigma |
|---|---|---|---|---|
| tt 0.45 V | −6.10% (line through kit cells, rise) | 393.8 / 414.3 / 408.2 | 140.5 / 136.7 / 145.4 | 7.9 / 5.0 |
| tt 0.70 V | −2.16% (line through kit cells, rise) | 132.4 / 131.6 / 133.1 | 50.6 / 50.1 / 47.4 | 19.5 / 12.5 |
| tt 1.00 V | −0.83% (line through the macro view, rise) | 86.6 / 85.3 / 85.3 | 32.3 / 32.4 / 30.4 | 32.6 / 21.0 |
| ss 0.45 V | −5.29% (line through kit cells, rise) | 444.1 / 460.9 / none | 154.8 / 150.9 / none | 9.3 / 5.8 |
| ss 0.70 V | −2.32% (line through kit cells, rise) | 169.0 / 168.8 / none | 62.5 / 61.6 / none | 19.2 / 12.6 |
| ss 1.00 V | +0.95% (short path, fall) | 110.3 / 109.0 / none | 40.6 / 40.9 / none | 31.2 / 20.7 |
| ff 0.45 V | −6.12% (line through kit cells, rise) | 329.2 / 345.1 / none | 120.1 / 116.0 / none | 7.6 / 4.8 |
| ff 0.70 V | −1.93% (line through kit cells, rise) | 108.3 / 107.4 / none | 42.5 / 42.2 / none | 20.5 / 12.8 |
| ff 1.00 V | −1.05% (line through the macro view, rise) | 72.3 / 70.9 / none | 27.2 / 27.2 / none | 32.8 / 21.5 |

The table shows three voltages of each corner, and the report gives all 24. All 192 OpenSTA paths lie within −6.12% and +1.93% of ngspice (−6.66% and +1.92% on 2026-12-21, with the capacitance at 5 ps).

The setup margin's mu/sigma is lowest at ff 0.45 V: 7.6 with its own sensitivities (a loss of 1.5e-14) and 4.8 from independent paths (7.0e-7). `signoff run signoff/srbdhf_dvs.toml` and `signoff run signoff/srbdhf_dvs_chain.toml` on 2026-12-22, outside CI, judged the macro and NAND2xp5 libraries of that run at all 24 points, and both end SIGNOFF PASS: for the macro liberty 168 of 168, logic 24 of 24 and arcs 384 of 384, and for NAND2xp5 liberty 168 of 168, logic 24 of 24, arcs 432 of 432 (pin capacitance among them) and the kit median at tt 0.70 V, ss 0.63 V and ff 0.77 V (3.35%, 4.50% and 2.11%). The checks of `afmatch time` in the same run hold our kit-cell libraries between −5.74% and +1.02% of ngspice, the macro library between −0.06% and +1.45%, and the 96 macro pin-capacitance entries within 2.95%, at all 24 points. At R ff 0.77 V, the hold corner, our kit-cell libraries give −0.81% and −0.01%.

On a request unlike CI's, `tests/cases/srbdhf/unlike_ci.toml` (the L flavour, a 19-stage line, tt 0.70 V and ff 0.77 V, seed 3), `afmatch run` on 2026-12-22 (`reports/bench_l19_srbdhf.md`, `reports/bench_l19_timing.md`) held all 16 OpenSTA paths within 1.06% of ngspice (2.33% on 2026-12-21, with the capacitance at 5 ps). Its VDD fit misses at 1.00 V as `afmatch:left_out:vddfit/L` says, and its model margins are reported all the same. The same request with the line on chain pin B, `tests/cases/srbdhf/unlike_ci_pin_b.toml` (tt 0.70 V only), `afmatch run` on 2026-12-22 (`reports/bench_l19_b_srbdhf.md`, `reports/bench_l19_b_timing.md`, `reports/bench_l19_b_vddfit.md`), held all 8 OpenSTA paths of the benchmark within 1.90% of ngspice (4.31% on 2026-12-21), with MS 91.06 / 90.80 / 91.13 ps and MH 37.54 / 37.49 / 34.94 ps from ngspice, OpenSTA and the model. It exits 1 twice over: the VDD fit misses at 1.00 V, and the kit's shipped tables time the pin-B macro path +12.14% and +12.24%, past the shipped-table check's 10%, for the reason given below.

Macros on chain pin B run since issue 21. Through pin B, stage 5 of the front segment settles while stage 4 is still short of 99% of VDD, so a front run stopped on stage 5 left the last sampled level unmeasured. The run now lasts until stage 4 has crossed that level and stages 5 and 6 have settled (`decks/front_point.sp`). `afmatch run requests/pin_b.toml`, `signoff run signoff/pin_b.toml` and `signoff run signoff/pin_b_chain.toml`, outside CI on 2026-12-22, give these figures for `afm_n20_xp5_b_nand2xp5_r` at R tt 0.70 V (`reports/pin_b_timing.md`, `lib/samples/pin_b/`). Both configurations end SIGNOFF PASS, the first after its sample was renewed (its first run failed only `rebuilt`, on the capacitance lines of the old sample).

| figure | value | run |
|---|---|---|
| macro delay and slew against ngspice through its own subcircuit, on and between grid points | 16 of 16 items within 5% or 2 ps, the furthest `join_b` rise between points, 139.0 ps against 142.8 ps (−2.7%) | `signoff run signoff/pin_b.toml`, `arcs` |
| macro input pin capacitance against the delay-matched load, `req_in` (NAND2xp5 pin B) and `join_b`, both edges | 4 of 4 within 4%, the furthest +0.66% (`req_in` falling) | `afmatch time requests/pin_b.toml` |
| faults: chain one short (`logic`, `afmatch time`), front run stopped on stage 5 | 3 of 3 caught | the same run, `faults` |
| segment sum against whole transients, both `req_in` edges | 0.02 ps in delay and 0.03 ps in transition at the first grid point; −0.14% in delay and 0.00% in transition at 250 ps and 30 fF | `tests/test_segments.py` |
| path delay, 25 ps and 3 fF: kit's tables / our kit-cell libraries / our macro library, rise | +9.30% / −3.79% / −0.09% | `afmatch time requests/pin_b.toml` |
| the same, fall | +9.66% / −3.66% / −0.09% | the same run |

Our NAND2xp5 pin B capacitance, taken at the kit's fastest slew until issue 31, lay 5.17% (rising) and 6.54% (falling) under the lumped load that gives a chain stage the delay of the real pin B at tt 0.70 V, and our kit-cell library timed the pin-B line −5.43% and −5.25%. Taken at the slew that a NAND2xp5 stage gives into the pin, it lies −1.41% and −1.64% from that load (`tests/test_pin_capacitance.py`, 2026-12-22), and the same line is timed −3.79% and −3.66%, against −1.79% and −0.74% on pin A. The kit's Liberty gives pin B 0.524 fF at R tt and 0.602 fF at L ff, the charge over the whole swing, and the kit's tables time pin-B lines long: +9.30% here against +3.62% on pin A. On `tests/cases/pin_b/l19_nor2.toml` (L, 19 stages, NOR2xp33, tt 0.60 V and ff 0.77 V) at ff 0.77 V they give +12.85% and +12.57%, past the shipped-table check's 10%, so `afmatch time` fails that request. The same line on pin A gave +5.59% and +5.38% there (`afmatch run tests/cases/pin_b/l19_nor2_a.toml` on 2026-12-21, `reports/l19_nor2_a_timing.md`). The kit's file is not ours to edit, so this stands in `signoff/pending` as `afmatch:miss:kit_liberty/pin_b_capacitance`. On that request our kit-cell libraries give −2.77% to −0.55%, our macro library −0.14% to −0.08%, and the macro's pins, `join_b` a NOR2xp33 pin, lie within 1.66% of their delay-matched loads (`afmatch run tests/cases/pin_b/l19_nor2.toml` on 2026-12-22, `reports/pin_b_l19_timing.md`). `tests/cases/pin_b/l19_x1.toml`, the same line with the x1 drive at tt 0.60 V, passes every check: −2.10% to −1.86% for our kit-cell libraries, −0.23% to −0.19% for the macro library and within 2.26% for the pin capacitances (`reports/pin_b_l19_x1_timing.md`, the same day).

The macro's pin-capacitance check also ran on join gates with several side states, on requests unlike CI's, on 2026-12-22. `tests/cases/pin_capacitance/sl21_aoi22.toml` (SL, a 21-stage line joined by AOI22xp5, ff 0.77 V and tt 0.55 V) holds its 40 entries, four pins, both edges and every side state, within 2.87% (`join_b2` falling at ff), `tests/cases/pin_capacitance/r20_oai21_b.toml` (R, chain pin B, OAI21xp5, ss 0.63 V) its 10 entries within 0.37%, and `tests/cases/pin_capacitance/l9_maji_x1.toml` (L, a 9-stage NAND2x1 line joined by MAJIxp5, tt 0.70 V) its 14 entries within 2.93% (`join_b` falling with `req_in` and `join_c` high). The reports are `reports/pincap_*_timing.md`. Every path check of the three passes.

The median misses our 3% goal by 0.43 points. The goal is the project's own, and the specification's bound is 25%. Our value lies above the kit's in 6,643 of the 6,860 entries that the same run compared (`build/signoff/kitcells/models/reference.tt.csv`), for example NAND2xp5 A to Y fall at 20 ps and 1.44 fF, which is 18.06 ps against the kit's 16.89 ps in that file. ngspice reports that the OSDI model ignores the parameters `version`, `coremod`, `capmod` and `nseg` of the kit's model cards. Whether that explains the gap was not tested.

`signoff/kitcells.toml` also holds the median to 10% as a goal, because the `.sp` netlists carry extracted resistance and capacitance while `signoff` judges ASAP7 against the plain bound of 25%.

A cell whose model misses a `signoff` bound is taken out of the request, so that it is not written, and stands in `signoff/pending` as `kitcells:liberty:CELL/CORNER/present` with its measured error. No cell misses today.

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
