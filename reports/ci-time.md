# CI time

These are the stage times that `.ci/run` printed for commit 9255e95, on a fresh clone of main with
`shared/` beside it (no file of the project names it), an empty HOME, and the run held to two cores
with `taskset -c 0,1`, because the budget is set for a machine with 2 cores. The other six cores
ran the strike grid of `make seu-corners` and `make seu-150` and, for part of the time, the block
flow, so the run shared memory and caches with them. Times are whole seconds of wall time.

| stage | 2 cores, 9255e95 | budget on 2 cores |
| --- | --- | --- |
| install (apt make and patch, pip requirements) | 5 s | 4 min, with generate to extract |
| generate (5 cells; the wiring plan of ifg_dice_dff_1 solved once) | 245 s | |
| draw, abstract | 5 s | |
| extract (`signoff extract`, 5 cells and the 2 kit cells of the upset study) | 11 s | |
| characterise (3 logic cells, 2 corners) | 1186 s | 12 min |
| model (Verilog) | 1 s | |
| pytest (495 tests and 1 expected failure) | 345 s | 4 min |
| tap check (kit LVS of 5 cells) | 13 s | |
| hardening (kit DRC and hardening deck, 5 cells and a row) | 21 s | |
| density measurement | 1 s | |
| signoff run, whole, with six faults | 1381 s | 30 min |
| all of CI | 3214 s | 55 min |

All of CI took 3214 s, 54 minutes or 89% of the 60 minute limit, and ended in `SIGNOFF OPEN` with
12 checks passed, among them the faults check with all six faults caught. An earlier two-core run
of commit 7dbac7f, beside the same grid, printed generate 152 s, characterise 908 s and pytest
309 s before it was stopped in its faults check, when its clone was removed by mistake. The two
runs differ by code that no stage times, so the spread is the load of the other cores.

Three stages are over their budget, each a row of `signoff/pending`:

- Install to extract took 266 s against 4 minutes (`aim:generate_time`); generate took 245 s here and 152 s in the run of 7dbac7f. Most of it is the CP-SAT model of
  ifg_dice_dff_1's wiring on one core. The plan is kept in `build/route/`, so pytest and the fault
  copies of sign-off read it back and do not solve again.
- Characterise took 1186 s, 20 minutes against 12 (`aim:characterise_time`). The flip-flop's
  setup and hold tables, each a chain of nine bisections, are most of it.
- Pytest took 345 s against 4 minutes (`aim:pytest_time`). `tests/test_density_deck.py`, the KLayout runs of
  `tests/test_hardening.py` and `tests/test_kitdrc.py`, and the ngspice decks of
  `tests/test_sequential.py` and `tests/test_upset.py` are most of it.

## The upset study in sign-off

Sign-off runs the bench `seu_dice_dff_1` once for each temperature of its rows. The counts below
are those of the real node list of the extracted ifg_dice_dff_1 (8 storage nodes, 26 other internal
nodes and Q), as the bench printed them in this run. A series that keeps its bit runs every charge
of its range; a series that flips stops and bisects, so the kit's series run up to 12 strikes.

| call | series | strikes | wall time on 2 cores, s |
| --- | --- | --- | --- |
| -40 C: storage nodes holding, 8 charges | 16 | 128 | 299 |
| 27 C: storage nodes, other nodes at 20 and 1000 fC, master nodes with CLK falling | 194 | 484 | 1197 |
| 125 C: storage nodes holding, 8 charges | 16 | 128 | 369 |
| 25 C: kit reference, sg13g2_dlhq_1 and sg13g2_dfrbpq_1 | 22 | 252 | 277 |

The four calls ran at once, beside the drc, abutment, logic and arcs checks, so their wall times
overlap. The spec check ended 1202 s after sign-off started. In a run of `signoff sim` of the
bench alone on 8 shared cores (commit 0f0e886) the four calls took 7 minutes 24 seconds and
36 minutes of process time.

## Hardening stage

`make hardening` (the kit's `run_drc.py` on 16 tables and the hardening deck, each on 5 cells and
on the abutted row, 12 KLayout processes) took 21 s in this run, 8 s inside the clean-clone
`.ci/run` of commit 4990f67 held to six cores (`taskset -c 2-7`), and 20 s alone on two cores
(`taskset -c 0,1 make hardening`, same commit).

## What is not in CI

`make seu-corners` and `make seu-150` (the full strike grid, about 12 to 18 minutes for each
corner and temperature on six shared cores, `reports/seu.md`) and `make block` (the block flow,
12 to 17 minutes on two threads beside other runs) run outside CI.
