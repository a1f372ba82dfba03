# CI time

These are the stage times that `.ci/run` printed for commit 54e606b. Both runs used a fresh clone of
main with `shared/` beside it (no file of the project names it), `CI=true` and an empty HOME, on this machine.
The second run was held to two cores with `taskset -c 0,1`, because the budget is set for a
machine with 2 cores. Times are whole seconds of wall time.

| stage | 8 cores | 2 cores | budget on 2 cores |
| --- | --- | --- | --- |
| install (apt make and patch, pip requirements) | 3 s | 3 s | 4 min, with generate, draw and abstract |
| generate, draw, abstract (3 cells) | 1 s | 1 s | |
| pytest (211 tests) | 11 s | 11 s | 4 min |
| signoff run, whole | 5 s | 14 s | 30 min |
| all of CI | 20 s | 30 s | 55 min |

All of CI took 30 s of the 60 minute limit on 2 cores, under 1%. Both runs ended in
`SIGNOFF OPEN`, with 8 checks passed and every failing item on the pending list.

Note that the apt package lists were already present on this machine, so `apt-get update` took
about a second. On a new machine it downloads the lists and takes longer. No stage runs ngspice
or the block flow yet, so these figures say nothing about the characterisation and block budgets.
The pytest stage is dominated by one run of the kit's DRC on rows that end in ifg_fill_1 (about
9 s of the 11 s in an earlier run; this run did not time it apart).
