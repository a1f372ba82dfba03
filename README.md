# ifguard

ifguard is a library of upset-hardened standard cells for IHP SG13G2 at 1.2 V. Every cell sits on a
6.30 um row of its own (15 Metal1 tracks, site IfgSite of 0.48 um). Its NMOS are enclosed by a p+
guard ring tied to VSS and its PMOS by an n+ guard ring tied to VDD. The storage cells will be DICE
latches and flip-flops. The layouts are generated from Python sources alone and drawn with Magic.

## Cells

| cell | function | sites | state |
| --- | --- | --- | --- |
| ifg_inv_2 | Y = !A | 4 | drawn and characterised; every drawn check, logic, liberty and arcs pass in sign-off; the kit's LVS matches |
| ifg_buf_4 | X = A | 7 | drawn and characterised; every drawn check, logic, liberty and arcs pass in sign-off; the kit's LVS matches |
| ifg_tap | well and substrate ties, LEF `CLASS CORE WELLTAP` | 2 | drawn; drc, abutment, lvs, pex and lef pass in sign-off; the kit's LVS matches; no logic, so no Liberty |
| ifg_fill_1 | filler, one site, LEF `CLASS CORE SPACER` | 1 | drawn; drc, abutment, lvs, pex and lef pass in sign-off; the kit's LVS matches; no logic, so no Liberty |
| ifg_fill_4 | filler, four sites, closed rings and a p+ plate, LEF `CLASS CORE SPACER` | 4 | drawn; drc, abutment, lvs, pex, lef and its leakage row pass in sign-off; the kit's LVS matches; no logic, so no Liberty |
| ifg_tiehi | constant 1 on L_HI, a chain of four devices started by a diode-connected NMOS | 5 | drawn and characterised (area, leakage); every drawn check, logic, liberty and its strike rows pass in sign-off, which simulates no arc of a tie, so a test holds its Liberty leakage to a second deck; the kit's LVS matches |
| ifg_tielo | constant 0 on L_LO, a chain of four devices started by a diode-connected PMOS | 5 | drawn and characterised (area, leakage); every drawn check, logic, liberty and its strike rows pass in sign-off, which simulates no arc of a tie, so a test holds its Liberty leakage to a second deck; the kit's LVS matches |
| ifg_dice_dff_1 | DICE flip-flop, rising edge, Q | 50 | drawn and characterised; every drawn check, logic, liberty and arcs pass in sign-off; the kit's LVS matches |

The circuit and layout of ifg_dice_dff_1 are described in `doc/dice_dff.rst`. Every DICE cell is a
description in `ifguard/dicecells.py`: its strips of N and P devices with their gate nets, widths and
instance names, its output stage, its loops with their storage labels, and its pins. One generator
places, plans, checks and draws any description, and the strike benches and the characteriser take
their nodes, pins and runs from it, so a new DICE cell needs its description and its CDL and no code
of its own. Each description is checked when it is read, and one that names a storage node that no
strip drives, a loop of other than four nodes, a device too wide for its band, a net that is both a
storage node and a pin, or two devices of one name fails with the cell and the item. Its wiring is
planned as a whole by a CP-SAT model, and the plan is committed beside its generator (section
Building and testing). `doc/dice_sizing.rst` gives the family's sizing study (`python -m ifguard.sizing
sweep` and `confirm`, outside CI): six sizings of ifg_dice_dff_1 on its schematic with the drawn
wiring, today's confirmed on the extracted cell, beside sg13g2_dfrbpq_1 on the same benches. Of the wave 2 cells, the DICE latch and the flip-flop with reset are not drawn yet.
Each open item is listed in `signoff/pending`, with every check, view, study and fault
that is still open.

You read how to build the library, place it in a block and read its reports in
`doc/user_guide.rst`.

## Building and testing

You need the IHP SG13G2 kit (0.3.0) under `$PDK_ROOT/ihp-sg13g2`, Magic 8.3, ngspice 45, a Python with the
`klayout` module (set `PYTHON_EXE` to it, or `python3` is used), GNU make, and the `signoff` command.
Two commands do everything on a fresh machine:

    make          # build the library from source into build/
    make test     # build, run the project's tests, then `signoff run signoff/ifguard.toml`

`make test` runs pytest, the tap check, the hardening deck, the density measurement and then the sign-off, and fails
when any of them fails. Pytest runs one pytest-xdist worker for each core that the process may use,
and keeps the tests of the tap check and of the density deck each on one worker, so that their
costly fixtures run once. The sign-off is the `signoff` command, which this project needs and does
not provide. Only a run whose last line reads `SIGNOFF PASS` is signed off. Today the run ends in `SIGNOFF OPEN`, because every item that fails is
on the pending list, and no release may be cut while `signoff/pending` holds a row.

`.ci/run` installs what the project uses (the Debian packages make and patch, and the Python
packages in `requirements.txt`, OR-Tools among them), runs `make test` with an empty HOME, prints
`signoff/pending` and the wall time of each stage.

The wiring plan of ifg_dice_dff_1 is committed as `cells/ifg_dice_dff_1/ifg_dice_dff_1.plan.json`.
`make plans` solves it from scratch with one solver worker, a fixed seed and limits in
deterministic time (389 s on one core in the build that committed it) and names in the file the
hash of the placement and of the model that it solves. The generate stage never searches. It fails
at once, naming the cell and `make plans`, on a plan that is missing, cut short, of another cell or
of another placement or model. Otherwise it gives the plan to CP-SAT as a complete hint, which
confirms it in about a second of solver time, refuses a choice that the model cannot take before
anything is drawn, and writes the plan that it gets to `build/plans/`, which sign-off's `rebuilt`
holds equal to the committed one. After a change to the flip-flop's placement or to
`ifguard/trunks.py`'s model, run `make plans` and commit the plan with the change. Every package
that the project asked for was served, so nothing stands in for a missing one.

Every ngspice process and solve that the build, the tests and sign-off's own benches run is written
to `build/journal.tsv` with its stage, and `make journal` (which `.ci/run` calls at its end) prints
each stage's count of transients and operating points, their mean time and the solver's time.
The checks that sign-off simulates itself are not in it.

## Build stages

Every stage writes only under `build/`, which git ignores.

| target | writes | tool |
| --- | --- | --- |
| `make plans` | `cells/CELL/CELL.plan.json` of each DICE cell, solved from scratch; CI never runs it | `ifguard/trunks.py`, OR-Tools CP-SAT |
| `make generate` | `build/tcl/CELL.tcl`, `build/plans/CELL.plan.json` | Python, from `ifguard/template.py` and `ifguard/cells.py`, with the committed plans as hints |
| `make draw` | `build/magic/CELL.gds`, `.lef`, `.mag`; `build/gds/CELL.gds` | `magic -dnull -noconsole`, then KLayout's Python module |
| `make abstract` | `build/lef/CELL.lef`, `build/lef/ifguard_site.lef` | Python |
| `make extract` | `build/extracted/CELL.spice` | `signoff extract signoff/ifguard.toml CELL` |
| `make characterise` | `build/lib/ifguard_typ_1p20V_25C.lib`, `build/lib/ifguard_slow_1p08V_125C.lib` | `ifguard/characterise`, with ngspice 45 |
| `make model` | `build/verilog/ifguard.v` | `ifguard/verilog.py`, from the typical Liberty |
| `make datasheets` | `build/doc/datasheets/CELL.rst`, `CELL_delay.svg` | `ifguard/datasheet`, from the built Liberty and LEF, the kit's Liberty and the kit's extracted cells through ifguard's bench, with ngspice 45, quoting `reports/fo4.md` and `reports/seu.md` |
| `make fo4` | `reports/fo4.md` | `ifguard/datasheet/fo4.py`, the FO4 delay of each logic cell in ngspice against its Liberty and denser tables; CI does not run it |
| `make journal` | prints the journal's table | `ifguard/journal.py`, from `build/journal.tsv` |
| `make views` | `cells/CELL/CELL.tcl`, `lef/`, `lib/`, `verilog/`, `doc/datasheets/` | copies the built views and datasheets to their committed paths |
| `make taps` | `build/taps/CELL/` | the kit's `run_lvs.py`, judged by `ifguard/taps.py` |
| `make hardening` | `build/hardening/` | the kit's `run_drc.py` (`ifguard/kitdrc.py`) and `rules/hardening.drc` in KLayout, judged by `ifguard/hardening.py` |
| `make reports` | `reports/density.md`, `reports/characterisation.md`, `reports/hardening.md`, `reports/seu.md` | Python, from `build/`, the last `signoff run` and the kit's GDS and Liberty |
| `make seu-schematic` | `build/seu/`, `doc/dice_dff_strikes.rst` | `ifguard/seu.py`, strikes on the schematic of ifg_dice_dff_1 and of sg13g2_dfrbpq_1 |
| `make seu-extracted` | `build/seu/extracted/`, `doc/dice_dff_strikes_extracted.rst` | `ifguard/seu.py`, the strikes of `make seu-schematic` on the netlist that `signoff extract` writes, at 20 and 1000 fC |
| `make platform` | `build/platform/ifguard-sg13g2/` | `ifguard/platform.py`, an OpenROAD-flow-scripts platform of the built views |
| `make block` | `build/block/` | OpenROAD-flow-scripts under `$FLOW_HOME`, on `block/` with the generated platform |
| `make seu-corners` | `build/seu/grid/` | `ifguard/upset.py`, the study's full grid on the extracted flip-flop at -40, 27 and 125 C, typical and slow |
| `make seu-150` | `build/seu/grid/` | the same grid at 150 C, typical and slow |
| `make seu-stages` | `build/seu/stages/`, `doc/dice_dff_stages.rst` | `ifguard/seu.py`, strikes and clock to Q of ifg_dice_dff_1 with its C-element and with the former inverter of S1, at typ and slow |

CI never runs `make views`. The sign-off's `rebuilt` check compares each committed view with its
twin under `build/`, so a view that you forgot to regenerate fails. After a change to the template
or a generator, run `make views` and commit the views with the change.

The draw stage runs the generated Tcl in Magic, and then writes the cell's final GDS with two
additions that Magic cannot make: the pSD rectangles that the template names, in place of the pSD
that Magic derives, and the `sub!` and `well` texts on the TEXT layer that let the kit's KLayout
LVS see the rings as ptap1 and ntap1.

## Guard rings in the schematics

Every schematic writes its rings as the kit's tap devices, in the form that the kit's KLayout LVS
reads. The NMOS bodies sit on a net `sub` and the PMOS bodies on a net `well`, and the rings are

    RPRING VSS sub ptap1 A=1.863p P=17.76u
    RNRING VDD well ntap1 A=1.917p P=18.48u

with the area and perimeter of the ring's Activ that `Template.ring` gives from the row template
(these are ifg_inv_2's). The kit's LVS compares both values exactly. Sign-off's lvs treats ptap1
and ntap1 as wires, so it passes a schematic that the kit's LVS refuses. `make taps` therefore runs
the kit's `run_lvs.py` on every cell and fails unless the kit's own log says that the netlists
match and the extracted netlist holds exactly one ptap1 from the substrate to VSS and one ntap1
from NWell to VDD, with every transistor's body behind its ring's tap. It reads the log and the
`.lvsdb`, never the exit status, which is 0 on a mismatch. The tap check is a gate of `make test`
of its own and not a sign-off bench, because sign-off takes a bench's figures only from a run on a
cell's extracted netlist, and this check reads layouts and simulates nothing. The planted psd ring
of `tests/faults/psd_ring.patch` must fail it, and sign-off's `faults` check runs that patch.

The same run holds every storage label of a DICE cell to the schematic. The hardening deck takes
each storage node's drains from its Metal1 label, so a label on the wrong net would make HR.dice.a
measure the wrong pairs. For each label, `make taps` finds the layout net that carries it in the
`.lvsdb` and the schematic net that the cross-reference pairs with that net, prints the pair, and
fails where the two names differ, where the net has no pair or no net carries the label, or where a
label is given twice or not at all. Labels are read only once the kit's LVS has matched the cell.
The swapped labels of M3 and S1 in `tests/faults/dff_label_swap.patch` must fail it, and sign-off's
`faults` check runs that patch.

## Hardening rules

`rules/hardening.drc` is a KLayout Ruby deck of the project's own rules, which nothing in the kit
checks. It reads its values from the locked `rules/hardening.json`.

| rule | what it measures | value |
| --- | --- | --- |
| HR.dice.a | space between same-type drains of two nodes that store the same bit | at least 2.50 um |
| HR.dice.b | space between the N drain of node Xi and the P drain of X(i-1) | at least 2.50 um |
| HR.ring.a | every NMOS channel lies in a hole of one closed p+ ring tied to VSS | closed |
| HR.ring.b | every PMOS channel lies in a hole of one closed n+ ring tied to VDD | closed |
| HR.lu.a | any part of P+ Activ in NWell from an n+ tie | at most 2.0 um |
| HR.lu.b | any part of N+ Activ in the substrate from a p+ tie | at most 2.0 um |

The deck finds the storage nodes of a DICE cell by their Metal1 labels (`M0` to `M3` and `S0` to
`S3` in ifg_dice_dff_1), forms each node's net through Activ, Cont, Metal1, Via1, Metal2, Via2 and
Metal3, and takes the Activ outside GatPoly on that net as the node's drains. It stops with an
error on a missing or doubled label and on a label whose net has no N drain or no P drain, and it
prints the spacing of every pair of nodes of both kinds. The HR.lu rules grow each tie by a
64-sided polygon inscribed in a circle of the rule's radius, so a part that lies within 2.4 nm
under the value on a diagonal can be reported. Along x and y the distance is exact.

`make hardening` first checks `rules/tightened.json` against the kit's default values
(`make tightened`): a maximum distance may only shrink and a minimum only grow, and the sense of
each rule is read from the kit's own description of it ("Min." or "Max."). It then runs the kit's
`run_drc.py` and the deck on every built cell and on three rows of every cell abutted
upright and mirrored, with the middle row flipped, one KLayout process per run. It fails on any
violation, on a run that exits with an error, and on a run that did not write its summary as its
last step or whose `.lyrdb` lacks a category or disagrees with the summary. It is a gate of
`make test` of its own, like the tap check, because it reads layouts and simulates nothing. The
planted open ring of `tests/faults/open_ring.patch` and the same-bit pair of ifg_dice_dff_1 at
2.495 um in `tests/faults/dff_same_bit_spacing.patch` must fail it, and sign-off's `faults` check
runs both.

The kit's runner hides its own failures, so `ifguard/kitdrc.py` trusts none of its verdicts. It
empties the run folder, runs one KLayout process with one thread on the front-end tables, Metal1
and Via1, and requires the one report that these arguments name, written by this run, with every
category that the decks of those tables write. It fails on "generated an exception", "Skipping"
or a traceback in any log, and reads exit status 1 as violations only where the log says so. For
each key of `rules/tightened.json` it reads the value in force from the description of the
matching category. The kit's deck merges its own defaults over `--drc_json` and runs LU.a only
in its extra-rules deck, so LU_b is not applied and LU_a is not run. Both stand in
`signoff/pending` as rows `tightened:LU_b` and `tightened:LU_a`, `make hardening` fails on a key
in either state without its row, and HR.lu.a and HR.lu.b of the project's deck carry the
tightened values meanwhile. Note that the runner's `--density_thr` is the thread count of every
deck, not a density threshold.

## Upset study

Sign-off runs the upset study of ifg_dice_dff_1 as its bench `seu_dice_dff_1`
(`benches/seu_dice_dff_1.sh`, which runs `python -m ifguard.upset bench`) on the netlist that
`signoff extract` writes. The bench strikes one node at a time with the double-exponential pulse
of `ifguard/seu.py` (20 ps rise, 200 ps fall, carrying exactly the charge), against the node's
level at the strike, and only in a sense that the node's diffusions in the extracted netlist allow:
down where it has n+ diffusion (an NMOS drain or source), up where it has p+ diffusion (a PMOS drain
or source). A write stack node between two NMOS is therefore never pulled up, and such a series is
listed as not struck. One ngspice process runs each series of rising charges, reads every storage
node and Q after each strike, stops at the first flip and bisects below it to 2% in at most 10
steps. Each reference run without a strike writes the node voltages 20 ps before the strike, and
every strike run starts there from those voltages, with a largest step of 5 ps. The strike run
must reach the read 3 ns after the strike, and the struck node must move less than 1% of VDD in
the last 200 ps before it, or the bench fails naming the cell, corner, run and charge.
`tests/test_settings.py` holds a strike series of sg13g2_dfrbpq_1 that flips and one of
ifg_dice_dff_1 that keeps to the same outcomes and critical charge as full runs from time 0 with a
2 ps step.

| runs | nodes | charges | temperatures |
| --- | --- | --- | --- |
| storage, holding | M0 to M3 with CLK high, S0 to S3 with CLK low, both values | 1 to 1000 fC, 8 points in log | -40, 27, 125 C |
| other nodes | every other internal node and Q, D opposite, holding in both clock phases and across CLK rising | 20 and 1000 fC | 27 C |
| master, CLK falling | M0 to M3, CLK falling 100 and 300 ps after the strike starts | 20 and 1000 fC | 27 C |
| two-node | storage pairs closer than HR.dice.a or HR.dice.b, from `build/hardening/summary.json` | 1 to 1000 fC | 27 C |
| kit reference | every storage node of sg13g2_dlhq_1 and sg13g2_dfrbpq_1 holding, GATE_B of the latch with D opposite, master nodes of the flip-flop with CLK falling 100 and 300 ps | 1 to 1000 fC | the corner's own, 25 C |

Strikes on Q and on the inner nodes of its C-element are reported but not counted, because no
cell can mask a strike on its own output. The kit cells must flip in every kind of their runs,
or `kit_reference_misses` fails the bench, which catches a strike with its sense swapped
(`tests/faults/seu_sense_swapped.patch`). The kit reference runs at 25 C, the typical corner's
own temperature, because its locked row names no other. `make extract` writes the kit cells'
netlists into `build/extracted/kit/`. `make seu-corners` and `make seu-150` run the full grid
outside CI, and `make reports` writes `reports/seu.md` from the last sign-off run and the grid.

## The block flow

`make platform` writes an OpenROAD-flow-scripts platform into `build/platform/ifguard-sg13g2/`
from the built LEF, Liberty, GDS and CDL, with the site IfgSite, Metal1 tracks at 0.42 um and
Metal2 tracks at 0.48 um from the template, Metal1 rails on the 6.30 um rows, ifg_tap as the tap
cell and ifg_fill_4, then ifg_fill_1, as the fill. It takes from the kit's ihp-sg13g2 platform only the files that
name no cell (the tech LEF, layer RC, routing adjustments, KLayout maps and fill rules), and it
fails on a cell named for the flow that is not one of the library's. ifg_tiehi and ifg_tielo are
its tie cells (`TIEHI_CELL_AND_PORT`, `TIELO_CELL_AND_PORT`), so the flow maps constants to them and
repairs their fanout. `make block` runs the flow on
`block/` (an 8-bit Johnson counter and an 8-bit shift register of ifg_dice_dff_1, ifg_inv_2 and
ifg_buf_4, and a 2-bit constant code that synthesis maps to ifg_tiehi and ifg_tielo) to its final GDS in `build/block/`, with `NUM_CORES` from `nproc` and `OR_SEED=1`, and
`make test` runs it before sign-off, whose `routed` check runs the kit's DRC and sign-off's own LVS on it.
`make block-kit` runs the same function mapped to sg13g2_dfrbpq_1, sg13g2_inv_2 and sg13g2_buf_4
on the stock ihp-sg13g2 platform into `build/block_kit/`, and `python -m ifguard.block report`
compares the two in `reports/block.md`.

## Characterisation

`make characterise` simulates the netlist that `signoff extract` writes for each logic cell, so the
Liberty describes the same extracted circuit that sign-off simulates again. It runs at the corners
of `signoff/ifguard.limits.toml`, which it reads, with the kit's `cornerMOSlv.lib` section of each
corner (`mos_tt`, `mos_ss`). Each deck loads the kit's PSP model by path with `pre_osdi`, and
ngspice runs with one thread and with HOME set to the run's own folder, so nothing is read from
your HOME.

| figure | how it is measured |
| --- | --- |
| delay | 50% of the input to 50% of the output |
| slew | 20% to 80% of the output, both as in the kit's Liberty |
| table grid | 7 input slews by 7 loads, the index values of the nearest kit cell at the same corner |
| input edge | a straight ramp whose 20% to 80% time is the table's slew |
| energy | supply energy of one edge, less leakage and less the load's CV2 where the cell charges it |
| pin capacitance | input charge over the swing, quoted at a slew of 96.6 ps and the smallest load, with the range over the table |
| leakage | power of every source at each input state, with `when` |

One ngspice process covers one row of a table (every load at one slew, input rising and falling),
and a pool runs as many processes as there are cores, each in its own folder under
`build/characterise/`. A missing netlist, a corner that the limits file does not name, an ngspice
error, a run that stops early, an output that does not settle or a line that does not parse fails
the run with the cell, corner and arc, and no Liberty is written.

ifg_dice_dff_1 is characterised as a rising-edge flip-flop (Liberty `ff` group, next state D,
clocked on CLK), in ngspice processes that load the models once and take one run after another
through a pipe.

| figure | how it is measured |
| --- | --- |
| clock to Q, its slew and energy | as above, from CLK's 50% point, on the 7 by 7 grid of sg13g2_dfrbpq_1; a first fast clock edge stores the old bit, and Q settles through its load before the measured edge |
| setup and hold | 3 data slews by 3 clock slews (18.6, 516.4 and 2507.4 ps), with 1 fF on Q, by bisection to 1 ps on whether Q takes the new bit, or keeps the old one, 0.8 ns after the later of the CLK and D ramps ends; a Q between 20% and 80% of VDD counts as not taken; 2 ps are added to the bisected value |
| least pulse width | CLK high and CLK low at the 3 clock slews, by the same bisection with 1 fF on Q, on whether Q takes D 0.8 ns after the ramp of the pulse's second CLK edge ends |
| bisection | from the first grid point in a 1.6 ns bracket, then from the neighbour's result, moved where the row above moved, a bracket that misses grows fourfold at most twice; a fixed count of steps, and a table that cannot bracket its answer fails naming the corner and grid point |
| committed values | each bisection starts at the last bracket that would hold the value of the committed Liberty in `lib/`, and climbs to larger brackets of the same halvings until one fails at its low end and passes at its high end; it runs only values that the plain bisection could run, so it finds the same result, in two runs where the value still holds |
| pin capacitance | charge over swing of CLK from the clock-to-Q runs and of D with CLK low and high |
| energy of edges that move no output | CLK rising and falling with D equal to Q, and D in each clock level |
| leakage | an operating point of each of the 8 states of CLK, D and Q, seeded with the levels of the stored bit; a transient cannot give it, since the stack nodes between two off transistors settle through leakage for microseconds |

`tests/test_sequential.py` checks one setup figure against a plain ngspice deck that sweeps the data
edge in 5 ps steps, and one clock-to-Q figure against a plain `meas`, both on the extracted
netlist. `tests/test_settings.py` bisects one setup figure with and without the committed value
and holds the two within 0.5% or 0.5 ps.

`make model` writes one Verilog module per cell. Every specify delay is the typical corner's table
entry at an input slew of 96.6 ps and the second load of the cell's grid, and the file names that
point above each delay. The flip-flop's module stores D at the rising edge of CLK and carries
`$setuphold` and `$width` checks read from its tables at data and clock slews of 96.6 ps, between
their grid points. ifg_tap, ifg_fill_1 and ifg_fill_4 have no logic and no Liberty. The bench
`benches/no_logic_leakage.sp` stands in for their logic and arcs checks, and sign-off holds the
supply leakage of each to at most 1 pW at both corners. Their extracted netlists hold only a wiring
capacitor, so each reads 0 pW.

`reports/characterisation.md` lists the run counts and times, and the delay, slew, input
capacitance, leakage and area of ifg_inv_2 and ifg_buf_4 beside sg13g2_inv_2 and sg13g2_buf_4.

## Density

Guard rings are Activ, so every cell is held to at most 55% Activ (AFil.g1 of the SG13G2 Layout
Rules). No mix of cells and fill can then break AFil.g1 or AFil.g3 in a block. ifg_fill_1
continues the four ring bars and leaves its middle open, at 14.29% Activ. ifg_fill_4 closes its
rings and joins its two p+ bars with a plate 0.96 um wide over its open NMOS band, at 45.30%
Activ (`reports/density.md`), and straps its rails on all four site centres, so that a block of fill keeps the Metal1 of
ifg_fill_1. The platform fills a row with ifg_fill_4 first, and the kit's density deck finds
AFil.g and AFil.g2 met on an 806 um block filled that way (`tests/test_density_deck.py`). `reports/density.md` lists the Activ and
GatPoly coverage of every cell beside its nearest kit cell. GatPoly stays well under GFil.g (at
least 15%) inside the rows, where the rings leave no room for GatPoly filler, so you must meet
GFil.g elsewhere on the chip.

## Locked files

Three files are locked copies of the specification: `signoff/ifguard.limits.toml` (corners and the
rows of the upset study), `rules/hardening.json` (the values of the hardening rules HR.dice.a,
HR.dice.b, HR.lu.a and HR.lu.b) and `rules/tightened.json` (the tightened kit rule values, in the
kit's own format). Sign-off's lock check compares them with the specification's copy, and a file
that differs fails it. Never edit them here. The hardening deck reads `rules/hardening.json`. The
check of `rules/tightened.json` against the kit's values runs in `make hardening`.

## Folders

| folder | holds |
| --- | --- |
| `ifguard/` | the template, the layout generators, the Magic runner, the GDS finish, the LEF writer, the tap check, the hardening deck's runner (`hardening.py`), the kit DRC wrapper (`kitdrc.py`), abutted rows (`rows.py`), the density measurement, the ngspice runner and corner reader (`ngspice.py`), the kit paths and report commits (`sources.py`), the DICE cell descriptions (`dicecells.py`), the DICE placement (`dice.py`) and wiring plan (`trunks.py`), the characteriser, waveform measurements (`waves.py`), the Liberty reader (`liberty.py`) and its tables of the library and the kit (`libtables.py`), the strike core (`seu.py`), the upset study (`upset.py`), the ties' strike bench (`tiestrike.py`), the flow platform (`platform.py`) and the Verilog writer |
| `cells/CELL/` | the CDL schematic, written apart from the layout, and the generated Tcl |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views |
| `benches/` | ngspice decks of the sign-off benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `block/` | the wave 1 block for OpenROAD-flow-scripts: structural Verilog, SDC and config.mk |
| `rules/` | the hardening deck `hardening.drc`, the locked hardening rule values and the tightened kit rule values |
| `tests/` | pytest tests, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | `user_guide.rst`, `design_review.rst`, the project's table of review findings, and `dice_dff.rst`, the flip-flop's circuit with its generated strike tables |
| `reports/` | short committed reports: CI stage times, cell density, characterisation and hardening |
