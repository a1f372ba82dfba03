# CI time

These are the stage times that `.ci/run` printed for commit dfd1a2f. Both runs used a fresh clone of
main with `shared/` beside it (no file of the project names it), `CI=true` and an empty HOME, on this
machine. The second run was held to two cores with `taskset -c 0,1`, because the budget is set for a
machine with 2 cores. Times are whole seconds of wall time.

| stage | 8 cores | 2 cores | budget on 2 cores |
| --- | --- | --- | --- |
| install (apt make and patch, pip requirements) | 4 s | 3 s | 4 min, with generate to extract |
| generate, draw, abstract (4 cells) | 2 s | 1 s | |
| extract (`signoff extract`, 4 cells) | 3 s | 3 s | |
| characterise (2 logic cells, 2 corners, 32 ngspice processes) | 12 s | 41 s | 12 min |
| model (Verilog) | 0 s | 0 s | |
| pytest (328 tests and 1 expected failure) | 102 s | 109 s | 4 min |
| tap check (kit LVS of 4 cells) | 6 s | 9 s | |
| density measurement | 0 s | 0 s | |
| signoff run, whole, with the psd ring fault | 21 s | 40 s | 30 min |
| all of CI | 150 s | 207 s | 55 min |

All of CI took 207 s of the 60 minute limit on 2 cores, about 5.8%. Both runs ended in
`SIGNOFF OPEN`, with 12 checks passed and every failing item on the pending list.

The characteriser ran one ngspice process per table row, 14 transients each, and a leakage run per
cell and corner, on as many workers as the run had cores. Its 41 s on 2 cores is 6% of its 12 minute
budget, which must still hold ifg_dice_dff_1 with its setup, hold and pulse width searches.

The pytest stage is dominated by `tests/test_density_deck.py`, which runs the kit's density deck
on an 806 by 806 um block of ifg_buf_4 and one of ifg_fill_1, one thread each and in parallel. The
apt package lists were already present on this machine, so `apt-get update` took about a second.
On a new machine it downloads the lists and takes longer. No stage runs the block flow yet.
