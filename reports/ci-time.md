# CI time

These are the stage times that `.ci/run` printed for commit 5372303, on a fresh clone of main with
`shared/` beside it (no file of the project names it), `CI=true` and an empty HOME, held to two
cores with `taskset -c 0,1`, because the budget is set for a machine with 2 cores. The 8-core
column is the run of commit cbf4797, before ifg_dice_dff_1 was characterised, on the same
machine. Times are whole seconds of wall time.

| stage | 8 cores, cbf4797 | 2 cores, 5372303 | budget on 2 cores |
| --- | --- | --- | --- |
| install (apt make and patch, pip requirements) | 3 s | 4 s | 4 min, with generate to extract |
| generate (5 cells; the wiring plan of ifg_dice_dff_1 solved once) | 150 s | 162 s | |
| draw, abstract | 2 s | 4 s | |
| extract (`signoff extract`, 5 cells) | 5 s | 6 s | |
| characterise (3 logic cells, 2 corners) | 11 s | 967 s | 12 min |
| model (Verilog) | 1 s | 1 s | |
| pytest (416 tests and 1 expected failure at 5372303) | 126 s | 168 s | 4 min |
| tap check (kit LVS of 5 cells) | 4 s | 9 s | |
| density measurement | 1 s | 1 s | |
| signoff run, whole, with two faults | 21 s | 72 s | 30 min |
| all of CI | 324 s | 1394 s | 55 min |

All of CI took 1394 s, 23 minutes of the 60 minute limit, on 2 cores. The run ended in
`SIGNOFF OPEN`, with 12 checks passed, logic, liberty and arcs of ifg_dice_dff_1 among them.

Two stages are over their budget:

- Generate, with install to extract, took 173 s of its 4 minutes, of which the CP-SAT model of
  ifg_dice_dff_1's wiring took 106 s to find a plan (111.6 deterministic s, 4.4 million branches)
  and 49 s to improve it (20 deterministic s), on one core. The plan is kept in `build/route/`, so
  pytest and the fault copies of sign-off read it back and do not solve again.
- Characterise took 967 s, 16 minutes against 12. The flip-flop's jobs took 941 s of job time at
  typ and 903 s at slow on the two workers; its four setup and hold tables, each a chain of nine
  bisections that start from their neighbour's result, are most of it. The inverter and the
  buffer take about 40 s. The stage stands as `aim:characterise_time` in `signoff/pending`.

On 8 cores the characterisation of the whole library at both corners took 241 s (29 minutes of
process time), in a `make` with the characteriser of commit 5372303 run just before that commit. The pytest stage holds
`tests/test_density_deck.py`, which runs the kit's density deck on an 806 by 806 um block of
ifg_buf_4 and one of ifg_fill_1, one thread each, and `tests/test_sequential.py`, whose plain
ngspice decks take about 30 s. No stage runs the block flow yet.

## Hardening stage

`make hardening` (the kit's `run_drc.py` on 16 tables and the hardening deck, each on 5 cells and
on the abutted row, 12 KLayout processes) was added after these runs. It took 8 s inside the
clean-clone `.ci/run` of commit 4990f67, held to six cores with `taskset -c 2-7` (all of CI 848 s,
pytest 247 s with 482 tests and 1 expected failure, `SIGNOFF OPEN`), and 20 s alone on two cores
(`taskset -c 0,1 make hardening`, same commit). `tests/test_hardening.py` and
`tests/test_kitdrc.py`, which run KLayout on their own cases, took 96 s together with
`tests/test_taps.py` in one pytest run on 8 cores. No two-core run of the whole of CI was made
after the hardening stage was added.

