# CI time

These are the stage times that `.ci/run` printed on a fresh clone of main with `shared/` beside it
(no file of the project names it), an empty HOME, and the run held to two cores with
`taskset -c 0,1`, because the budget is set for a machine with 2 cores. Commit 2201d37 is the last
build before the run economy below, and commit 86263ed the first with it. During the run of
2201d37 the other six cores were busy for most of the time, with strike and characterisation runs
and a pytest run on four cores, so it shared memory and caches with them. The run of 86263ed had
the machine to itself but for a few single-core runs of a few seconds. Times are whole seconds of
wall time.

| stage | 2 cores, 2201d37 | 2 cores, 86263ed | 2 cores, a053837 | budget on 2 cores, wave 2 |
| --- | --- | --- | --- | --- |
| install (apt make and patch, pip requirements) | 6 s | 4 s | 4 s | 4 min, with generate to extract |
| generate (5 cells, 8 from a053837, the committed wiring plan confirmed from its hint) | 8 s | 8 s | 8 s | |
| draw, abstract | 3 s | 3 s | 4 s | |
| extract (`signoff extract`, 5 cells and 4 kit cells; 8 and 6 from a053837) | 11 s | 10 s | 15 s | |
| characterise (3 logic cells, and the ties' leakage from a053837, 2 corners) | 1029 s | 450 s | 464 s | 18 min |
| model (Verilog) | 1 s | 1 s | 1 s | |
| datasheets (kit cells and plots, quoting the FO4 and upset reports; the ties' bench from a053837) | 148 s | 143 s | 157 s | 2 min |
| pytest | 430 s, one worker, 617 tests | 210 s, two workers, 694 tests | 288 s, two workers, 787 tests | 4 min |
| tap check (kit LVS of 5 cells, 8 from a053837) | 13 s | 11 s | 17 s | |
| hardening (kit DRC and hardening deck, 5 cells and a row; 8 from a053837) | 25 s | 18 s | 28 s | |
| density measurement | 1 s | 1 s | 1 s | |
| platform and block flow (`make block-flow`, 2 threads) | 69 s | 59 s | 73 s | 2 min |
| signoff run, whole, with six faults | 1370 s | 497 s | 586 s | 25 min |
| all of CI | 3114 s | 1415 s | 1646 s | 55 min |

Commit a053837 adds ifg_fill_4, the tie cells with their strike benches `seu_tiehi` and `seu_tielo`
(16 ngspice processes in the spec check), the ties' leakage in the characterisation and the ties'
datasheet bench (8 operating-point runs). During its run the other six cores were busy with a
refactor's builds, a characterisation on five cores and pytest runs on six, so its times are
upper bounds. Its pytest stage took 288 s against the 4 minutes of the budget
(`aim:pytest_time`), and its datasheet stage 157 s against 2 minutes (`aim:datasheet_time`).

All three runs ended in `SIGNOFF OPEN` with 13 checks passed, the spec check open on the rows of
`signoff/pending` and all six faults caught. Install to extract took 28 s and 25 s, and the wiring
plan of ifg_dice_dff_1 was confirmed from its hint in 1.1 s and 0.9 s of solver time. In the run of
86263ed the spec check, which holds the project's strike bench, ended 329 s after sign-off started,
within its 500 s. The datasheet stage is over the 2 minutes of the wave 2 budget
(`aim:datasheet_time`). Sign-off's own drc, routed, logic and arcs checks took 57, 96, 312 and 348 s
in the quiet run against 400, 392, 401 and 1062 s beside other work, so the whole sign-off times of
the two runs differ mostly by the load on the machine.

## ngspice runs and solver time by stage

Every ngspice process and every CP-SAT solve writes one line to `build/journal.tsv`, and `.ci/run`
prints this table from it with `make journal`. A transient or operating point is one run. The CPU
time is that of the ngspice process itself, read from the kernel, so it is the time of its runs on
one core whatever else shared the machine. The wall time includes the wait for a core.

| stage | commit | ngspice processes | transients | operating points | mean CPU time per run (s) | ngspice CPU time (s) | solver time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| generate | 2201d37 | 0 | 0 | 0 | none | 0.0 | 1.1 |
| generate | 86263ed | 0 | 0 | 0 | none | 0.0 | 0.9 |
| characterise | 2201d37 | 76 | 1587 | 24 | 1.26 | 2031.8 | none |
| characterise | 86263ed | 76 | 838 | 24 | 1.02 | 882.3 | none |
| datasheets | 2201d37 | 52 | 486 | 24 | 0.56 | 286.7 | none |
| datasheets | 86263ed | 52 | 486 | 24 | 0.53 | 272.7 | none |
| pytest | 2201d37 | 27 | 74 | 7 | 1.09 | 88.5 | 1.8 |
| pytest | 86263ed | 41 | 131 | 7 | 0.66 | 91.1 | 2.4 |
| signoff | 2201d37 | 308 | 1206 | 0 | 1.98 | 2388.7 | none |
| signoff | 86263ed | 212 | 1052 | 0 | 0.61 | 645.1 | none |
| generate | a053837 | 0 | 0 | 0 | none | 0.0 | 0.9 |
| characterise | a053837 | 80 | 838 | 28 | 1.05 | 910.6 | none |
| datasheets | a053837 | 60 | 486 | 40 | 0.57 | 300.8 | none |
| pytest | a053837 | 78 | 194 | 14 | 0.48 | 99.8 | 2.8 |
| signoff | a053837 | 228 | 1084 | 0 | 0.65 | 702.7 | none |

The signoff rows hold the runs of the project's own benches under `signoff run`: `seu_dice_dff_1`, and from
a053837 `seu_tiehi` and `seu_tielo` as well.
The simulations of sign-off's own logic and arcs checks are not journalled, because the command is
not the project's, and neither are the few ngspice runs that tests start through a plain deck of
their own.

## Where the time of one run goes

`python -m ifguard.cost` runs one setup trial of ifg_dice_dff_1 as the characteriser runs it, and
one 1000 fC strike on M0 of the extracted flip-flop at the slower and at the faster strike
settings, each in an ngspice session on one core. It splits the CPU time of the session by
command and the transient by ngspice's own `rusage`. These figures are from one run on one idle
core of commit 86263ed.

| run | model load (s) | operating point (s) | transient steps (s) | output (s) | settings (s) | timepoints | rejected | iterations | device evaluation in the steps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| setup trial, typ | 0.20 | 0.02 | 0.76 | 0.00 | 0.12 | 879 | 102 | 2446 | 90% |
| strike, from time 0 at a 2 ps step (before) | 0.20 | 0.02 | 2.00 | 0.00 | 0.10 | 2555 | 67 | 6238 | 89% |
| strike, from the reference's state at a 5 ps step (after) | 0.20 | 0.01 | 0.60 | 0.01 | 0.13 | 756 | 38 | 1943 | 89% |

Nine tenths of a run is the evaluation of the PSP devices at each timepoint, so the cost of a run
follows its count of timepoints and Newton iterations. The model load is paid once for a session
of many runs. A strike run from time 0 spent 1.6 ns of its 4.6 ns before the strike, all of it at
the 2 ps step.

## Cost per figure

| figure | before | after | change |
| --- | --- | --- | --- |
| one setup, hold or pulse width value of ifg_dice_dff_1 | about 12 trials (a setup table took 109 trials for 9 values) | about 2.4 trials, 22 for the same table | bisections start from the committed Liberty's value |
| the 8 setup and hold tables at both corners | 1320 s of job time | 265 s | |
| one strike of the sign-off bench | 1.98 s of CPU | 0.61 s | runs start 20 ps before the strike from the reference's node voltages, with a 5 ps step |
| series of the 27 C call | 194, 484 strikes | 98 struck and 96 not struck, 292 strikes | strikes only in the senses that a node's diffusions allow |

The table counts of the first row come from a run of one setup table with a counter on its trials
(a script outside the project), before and after the change, on the same bench. Every Liberty value
of the run of 86263ed is equal to that of the committed Liberty, byte for byte, because a bisection
from the committed value runs only values that the plain bisection could run. Every strike series
that both runs struck kept the same outcome at every charge and the same critical charge (152
series), and the 96 series left out were on write stack nodes and the C-element's inner nodes, each
in the stored value that would pull it against its only kind of diffusion. `tests/test_settings.py`
holds one setup bisection and two strike series to the slower settings.

Two changes were tried and not kept. A 10 or 20 ps step in the clock-to-Q rows cut their time by
15 to 30%, but moved the CLK capacitance by up to 0.71% and the energy of a CLK edge that moves no
output by 1.2 to 1.5%, over the 0.5% that a Liberty value may move. The clock-to-Q rows are now the
largest part of characterisation (453 s of its 895 s of job time).

## Wave 2 projection

The latch and the reset flip-flop are counted from the shared architecture (sections DICE family
and Upset study): ifg_dice_lat_1 has 44 transistors, 4 storage nodes and about 19 other nodes with
Q, and ifg_dice_dffr_1 about 88 transistors, 8 storage nodes and about 39 other nodes. The cost of
a run is taken in proportion to the device count against the 68 devices of the extracted
ifg_dice_dff_1, and 41% of the other-node series are taken as struck, as in ifg_dice_dff_1 today.

| stage | today, 86263ed | ifg_dice_lat_1 adds | ifg_dice_dffr_1 adds | projection on 2 cores | budget |
| --- | --- | --- | --- | --- | --- |
| characterise, job time | 895 s | 814 s: 28 clock-to-Q and D-to-Q rows, 8 constraint tables, GATE pulse width, data runs | 1832 s: the flip-flop's jobs, 4 recovery and removal tables, RESET_B pulse width, 14 RESET_B-to-Q rows | 1770 s | 1080 s |
| strike benches, CPU | 645 s | 155 s: 390 strikes | 617 s: 778 strikes | 709 s alone | |
| signoff run, whole | 497 s | | | about 1100 s | 1500 s |
| whole CI | 1415 s | | | about 3440 s | 3300 s |

Sign-off's own logic and arcs checks are taken to grow 2.2 times with the two cells' arcs, from
about 350 s of CPU today, beside the benches' 1417 s. The whole adds 1320 s of characterisation,
about 60 s of datasheets, 40 s of pytest and 600 s of sign-off to today's run. The characterisation
row is over its budget by about 690 s, and the whole by about 140 s. Both stand in
`signoff/pending` as `aim:wave2_characterise_time` and `aim:wave2_ci_time`, and no required run
is dropped to fit. The first landing of each new cell characterises without committed values, about
2750 s more of job time for the two cells' constraint tables. On the machine's 8 cores the
projection is well within the 60 minute limit.

## Block flow

`make block-flow` writes the platform and runs the flow from synthesis to the final GDS. It took
59 s. Before the CLK and D pins of ifg_dice_dff_1 were cut down to their Metal2 pin columns, pin
access alone took 5 minutes 45 seconds in global route and again in detailed route, and the flow
took 12 to 17 minutes. `make block-kit`, the same block on the kit's cells, is not in CI.

## Hardening stage

`make hardening` (the kit's `run_drc.py` on 16 tables and the hardening deck, each on 5 cells and
on the abutted row, 12 KLayout processes) took 18 s in the run of 86263ed, 8 s inside the
clean-clone `.ci/run` of commit 4990f67 held to six cores (`taskset -c 2-7`), and 20 s alone on two
cores (`taskset -c 0,1 make hardening`, same commit).

## What is not in CI

`make plans` (the wiring solve from scratch, 389 s on one core for ifg_dice_dff_1), `make fo4`,
`make seu-corners` and `make seu-150` (the full strike grid, about 12 to 18 minutes for each
corner and temperature on six shared cores before the run economy, `reports/seu.md`) and
`make block-kit` run outside CI.
