# Planted faults on the SRBDHF benchmark

Written by `python3 -m afmatch.srbdhf_faults tests/cases/srbdhf/request.toml` (afmatch/srbdhf_faults.py) on 2026-12-23. Each patch is applied to a copy of the project's files that git does not ignore, which is given the request's libraries and VDD sweep, and `afmatch srbdhf tests/cases/srbdhf/request.toml` runs there with ngspice runs of its own. The move is the copy's margin less the clean one at the same point and source, the largest over the points; the share is of the clean margin. The benchmark gates the OpenSTA paths against ngspice at 10% and the output edge of each path against the request's lengths; the model's margins are reported and not gated.

| fault | exit of afmatch srbdhf | what it said last | setup move, ngspice | setup move, OpenSTA | setup move, model | hold move, model |
|---|---|---|---|---|---|---|
| `tests/faults/threshold_sign.patch` | 0 | nothing | +0.00 ps (+0.0%) at ss 0.63 V | +0.00 ps (+0.0%) at ss 0.63 V | -137.06 ps (-48.5%) at tt 0.50 V | -51.40 ps (-51.0%) at tt 0.50 V |
| `tests/faults/chain_one_short.patch` | 1 | build/bench/srbdhf/tt_0p50/line_cells/run.tcl: input rise reaches the output rise, but the request's lengths and join gate give fall | not measured, the copy stopped | not measured, the copy stopped | not measured, the copy stopped | not measured, the copy stopped |
