# afmatch

```sh
python3 -m pip install -e . && afmatch run requests/first_cells.toml
python3 -m pip install -e '.[test]' && sh tests/run
```

The first command installs the package and runs the main job. The second installs the test tools and passes the tests: pytest, the main job from a clean build folder, `signoff run signoff/kitcells.toml` whole, and the open-item check on `signoff/pending`. `.ci/run` calls the second command.

afmatch characterises the matched delay line of a bundled-data stage (a chain of NAND2 cells at fan-out one) and the gate that joins its request with another signal, as one hard macro on ASAP7. Every number in the written Liberty comes from our own ngspice runs on the kit's device models and its `.sp` cell netlists. No table is copied from a shipped library.

Today the flow characterises single kit cells. A request names the cells, the flavour and the corners with their supply voltages, and afmatch writes one library per corner and voltage to `build/NAME/lib/kitcells_{flavour}_{corner}_{vdd}.lib`. The macro, its timing in OpenSTA and the four studies are not built yet, and each stands as a row in `signoff/pending`.

## Tools

| tool | use |
|---|---|
| ngspice 45 with `bsimcmg.osdi` | every simulation, one process and one thread per run |
| OpenSTA (`sta`) and Yosys | read the written Liberty in the tests |
| `signoff` | the project's sign-off, run by `tests/run` |
| ASAP7 in `$PDK_ROOT/asap7` and its NLDM Liberty in `$FLOW_HOME/platforms/asap7/lib/NLDM` | cell netlists, device models, the Liberty header and index grids |

`signoff` is the sign-off for this project. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and no release is cut while that list holds a row.

## Method

- The kit's Liberty header of the cell's own file gives the units, thresholds, slew derate, driver waveform and operating conditions. The grid is the cell's own `cell_rise` index.
- The runtime netlist copy in `build/kit/FLAVOUR/CELL.sp` holds the cell and its parasitic subcircuits, with `N` device names for the OSDI model, no `W` and no `$` annotations.
- Each input edge is the header's `normalized_driver_waveform` (PreDriver20.5) at the grid slew, as a PWL source. Every input pin of the written library names it, so `signoff` drives the same edge.
- One deck holds every grid point of one arc, side state and input edge, swept in its `.control` block with `alterparam` and `reset`. A run stops once the output is within 2% of its final rail.
- Every side state that lets the pin switch the output is simulated. The arc without `when` carries the slowest state at each point, and each state has its own `when` arc where there is more than one.
- Pin capacitance is the charge into the pin over the swing, at the fastest slew and lightest load, the larger over side states.
- A result folder under `build/runs/` is named by a hash of the deck, its `.spiceinit` and every included file. Each run writes into a folder of its own (`HASH.SUFFIX.running`), locked while the run is live, and renames it to the hash folder only after a clean finish; when two processes run one deck at once, the later one keeps the first result and removes its own folder. A folder left by a killed or failed run is removed by the next run of that deck, and a locked one is never touched. A failed run stops the stage with a message that names the deck and its log. A missing `ngspice` stops the stage with one line naming it.

## Results

The figures below are from `tests/run` on 2026-12-20, in a fresh clone with an empty HOME, except the CPU time, which is from `afmatch run requests/first_cells.toml` on the same day.

| figure | value | run |
|---|---|---|
| median error against the kit's tables, R at tt 0.70 V, 784 entries | 3.49% (bound 25%, our goal 3%) | `signoff run signoff/kitcells.toml`, `reference` |
| furthest cell | NOR2xp33_ASAP7_75t_R, 3.68% | the same run |
| delay and slew against ngspice, on and between grid points | 36 of 36 items within 5% or 2 ps | the same run, `arcs` |
| CPU time of the main job | 40 CPU-s for 392 grid points, 8 s on 8 cores | `afmatch run requests/first_cells.toml` from an empty `build/` |

The median misses our 3% goal by 0.49 points. The goal is the project's own, and the specification's bound is 25%. Our value lies above the kit's in 778 of the 784 entries that the same run compared (`build/signoff/kitcells/models/reference.tt.csv`), for example NAND2xp5 A to Y fall at 20 ps and 1.44 fF, which is 18.06 ps against the kit's 16.89 ps in that file. ngspice reports that the OSDI model ignores the parameters `version`, `coremod`, `capmod` and `nseg` of the kit's model cards. Whether that explains the gap was not tested.

`signoff/kitcells.toml` also holds the median to 10% as a goal, because the `.sp` netlists carry extracted resistance and capacitance while `signoff` judges ASAP7 against the plain bound of 25%.

A cell whose model misses a `signoff` bound is taken out of the request, so that it is not written, and stands in `signoff/pending` as `kitcells:liberty:CELL/CORNER/present` with its measured error. No cell misses today.

## Layout

| path | contents |
|---|---|
| `afmatch/` | request, kit, simulation, characterisation and Liberty stages, and the open-item check |
| `decks/` | SPICE deck templates |
| `requests/` | requests |
| `signoff/` | `signoff` configurations, the locked limits and `pending` |
| `lib/samples/` | a committed library that `signoff` compares with a fresh build |
| `doc/` | the design-review table and the request keys |
| `tests/` | unit tests, `tests/run`, test inputs in `tests/cases/` |
