# CI time

These are the stage times that `.ci/run` printed for commit 2201d37, on a fresh clone of main with
`shared/` beside it (no file of the project names it), an empty HOME, and the run held to two cores
with `taskset -c 0,1`, because the budget is set for a machine with 2 cores. The other six cores of
the machine were busy for most of the run, with strike and characterisation runs of the next
change and a pytest run on four cores, so the run shared memory and caches with them. Times are
whole seconds of wall time.

| stage | 2 cores, 153d360 | 2 cores, 2201d37 | budget on 2 cores, wave 2 |
| --- | --- | --- | --- |
| install (apt make and patch, pip requirements) | 3 s | 6 s | 4 min, with generate to extract |
| generate (5 cells) | 383 s, the wiring plan of ifg_dice_dff_1 solved | 8 s, the committed plan confirmed from its hint | |
| draw, abstract | 2 s | 3 s | |
| extract (`signoff extract`, 5 cells and the 4 kit cells of the upset study and the datasheets) | 7 s | 11 s | |
| characterise (3 logic cells, 2 corners) | 855 s | 1029 s | 18 min |
| model (Verilog) | 1 s | 1 s | |
| datasheets | 314 s, kit cells, FO4, plots and strikes | 148 s, kit cells and plots, quoting the FO4 and upset reports | 2 min |
| pytest | 264 s, 582 tests | 430 s, 617 tests and 1 expected failure | 4 min |
| tap check (kit LVS of 5 cells) | 10 s | 13 s | |
| hardening (kit DRC and hardening deck, 5 cells and a row) | 16 s | 25 s | |
| density measurement | 0 s | 1 s | |
| platform and block flow (`make block-flow`, 2 threads) | 51 s | 69 s | 2 min |
| signoff run, whole, with six faults | 1134 s | 1370 s | 25 min |
| all of CI | 3040 s | 3114 s | 55 min |

The run of 2201d37 ended in `SIGNOFF OPEN` with 13 checks passed, the spec check open on the rows
of `signoff/pending` and all six faults caught. Install to extract took 28 s, within its 4 minutes,
and the wiring plan of ifg_dice_dff_1 was confirmed from its committed hint in 1.1 s of solver time.
The datasheet stage took 148 s, within its 3 minutes on 2 cores but over the 2 minutes of the wave 2
budget. Characterise (1029 s against 720 s) and pytest (430 s against 240 s) are over their
budgets, each a row of `signoff/pending`. The run of fb3c335 the day before, on the same two cores
beside heavier work, took 3243 s with characterise at 1091 s and pytest at 436 s.

## ngspice runs and solver time by stage

Every ngspice process and every CP-SAT solve writes one line to `build/journal.tsv`, and `.ci/run`
prints this table from it with `make journal`. A transient or operating point is one run. The CPU
time is that of the ngspice process itself, read from the kernel, so it is the time of its runs on
one core whatever else shared the machine; the wall time includes the wait for a core.

| stage | ngspice processes | transients | operating points | mean CPU time per run (s) | mean wall time per run (s) | ngspice CPU time (s) | solver time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| generate | 0 | 0 | 0 | none | none | 0.0 | 1.1 |
| characterise | 76 | 1587 | 24 | 1.26 | 1.27 | 2031.8 | none |
| datasheets | 52 | 486 | 24 | 0.56 | 0.57 | 286.7 | none |
| pytest | 27 | 74 | 7 | 1.09 | 1.10 | 88.5 | 1.8 |
| signoff | 308 | 1206 | 0 | 1.98 | 3.57 | 2388.7 | none |

The signoff row holds the runs of the project's own bench `seu_dice_dff_1` under `signoff run`.
The simulations of sign-off's own logic and arcs checks are not journalled, because the command is
not the project's, and neither are the ngspice runs that pytest starts through a plain deck of its
own outside `ifguard.ngspice`. Most pytest tests simulate nothing.

## The upset study in sign-off

Sign-off runs the bench `seu_dice_dff_1` once for each temperature of its rows. The counts are
those of the real node list of the extracted ifg_dice_dff_1 (8 storage nodes, 26 other internal
nodes and Q). A series that keeps its bit runs every charge of its range; a series that flips stops
and bisects, so the kit's series run up to 12 strikes. The times are those that each call wrote
into its `study.json` in the run of 2201d37.

| call | series | strikes | bench time on 2 cores, s |
| --- | --- | --- | --- |
| -40 C: storage nodes holding, 8 charges | 16 | 128 | 324 |
| 27 C: storage nodes, other nodes at 20 and 1000 fC, master nodes with CLK falling | 194 | 484 | 1157 |
| 125 C: storage nodes holding, 8 charges | 16 | 128 | 337 |
| 25 C: kit reference, sg13g2_dlhq_1 and sg13g2_dfrbpq_1 | 22 | 252 | 263 |

The four calls ran at once, beside sign-off's own routed, drc, logic and arcs checks, so their
times overlap. The spec check ended 1172 s after sign-off started.

## Block flow

`make block-flow` writes the platform and runs the flow from synthesis to the final GDS. It took
68 s. Before the CLK and D pins of ifg_dice_dff_1 were cut down to their Metal2 pin columns,
pin access alone took 5 minutes 45 seconds in global route and again in detailed route, and the
flow took 12 to 17 minutes. `make block-kit`, the same block on the kit's cells, is not in CI.

## Hardening stage

`make hardening` (the kit's `run_drc.py` on 16 tables and the hardening deck, each on 5 cells and
on the abutted row, 12 KLayout processes) took 21 s in this run, 8 s inside the clean-clone
`.ci/run` of commit 4990f67 held to six cores (`taskset -c 2-7`), and 20 s alone on two cores
(`taskset -c 0,1 make hardening`, same commit).

## What is not in CI

`make plans` (the wiring solve from scratch, 389 s on one core for ifg_dice_dff_1), `make fo4`,
`make seu-corners` and `make seu-150` (the full strike grid, about 12 to 18 minutes for each
corner and temperature on six shared cores, `reports/seu.md`) and `make block-kit` run outside CI.
