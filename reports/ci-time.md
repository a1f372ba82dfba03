# CI time

These are the stage times that `.ci/run` printed for commit 42badd5. Both runs used a fresh clone of
main with `shared/` beside it (no file of the project names it), `CI=true` and an empty HOME, on this
machine. The second run was held to two cores with `taskset -c 0,1`, because the budget is set for a
machine with 2 cores. Times are whole seconds of wall time.

| stage | 8 cores | 2 cores | budget on 2 cores |
| --- | --- | --- | --- |
| install (apt make and patch, pip requirements) | 4 s | 2 s | 4 min, with generate, draw and abstract |
| generate, draw, abstract (3 cells) | 1 s | 1 s | |
| pytest (261 tests and 1 expected failure) | 89 s | 91 s | 4 min |
| tap check (kit LVS of 3 cells) | 4 s | 5 s | |
| density measurement | 0 s | 0 s | |
| signoff run, whole, with the psd ring fault | 16 s | 24 s | 30 min |
| all of CI | 114 s | 123 s | 55 min |

All of CI took 123 s of the 60 minute limit on 2 cores, about 3.4%. Both runs ended in
`SIGNOFF OPEN`, with 9 checks passed and every failing item on the pending list.

The pytest stage is dominated by `tests/test_density_deck.py`, which runs the kit's density deck
on an 806 by 806 um block of ifg_inv_2 and one of ifg_fill_1, one thread each and in parallel. The
fill block alone took 73 s in the 8-core run, so the two cores of the second run gave the same
time. The apt package lists were already present on this machine, so `apt-get update` took about
a second. On a new machine it downloads the lists and takes longer. No stage runs ngspice or the
block flow yet, so these figures say nothing about the characterisation and block budgets.
