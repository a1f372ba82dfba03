ifg_dice_dff_1, the DICE flip-flop
==================================

ifg_dice_dff_1 is a rising-edge D flip-flop with one output, Q. It holds its bit twice, in a
master latch and a slave latch, and each latch holds it on four nodes in a dual interlocked
storage cell (DICE). A strike on any one node of the cell does not change the stored bit. The
schematic is ``cells/ifg_dice_dff_1/ifg_dice_dff_1.cdl``. It is written apart from the layout
(section Layout below). Its Liberty comes from the extracted layout (section Timing).

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - input
     - clock; D is taken on the rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - the bit taken at the last rising edge of CLK
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Storage
-------

Each latch stores its bit on four nodes as 1010 or 0101. Node Xi is pulled up by a PMOS gated
by X(i-1) and pulled down by an NMOS gated by X(i+1), with the index taken modulo 4. A node that
a strike forces to the wrong value turns on one transistor of one neighbour. That neighbour is
held by a stronger transistor of its own and stays, so the other three nodes restore the struck
one when the strike ends. To write the latch, at least two nodes that store the same value must
change together, and so must the N drain of Xi with the P drain of X(i-1). The layout keeps both
kinds of pair 2.50 um apart.

The master nodes are M0 to M3 and the slave nodes S0 to S3. The master is transparent while CLK
is low and the slave while CLK is high.

.. list-table:: Stored values after D is taken
   :header-rows: 1

   * - node
     - value
     - written from
   * - M0, M2
     - not D
     - D, through a clocked inverter of its own
   * - M1, M3
     - D
     - MD1 or MD3, an inverter of D of its own
   * - S0, S2
     - D
     - M0 and M2, through a clocked inverter of its own
   * - S1, S3
     - not D
     - M3 and M1, through a clocked inverter of its own
   * - Q
     - D
     - a C-element of S1 and S3 (section Output stage)

Write paths
-----------

The circuit follows one rule: no node outside a latch's own loop reaches the write path of more
than one of that latch's storage nodes. Every storage node therefore has its own write, a local
clock that no other node of its latch uses, and its own data.

- Each node is written by a clocked inverter of four transistors. One enable of each write is
  gated by the CLK pin itself: the PMOS of a master write and the NMOS of a slave write.
- The other enable is gated by a local clock CKBi, an inverter of CLK. There are four of them.
  CKBi gates the NMOS enable of the write of Mi and the PMOS enable of the write of the slave
  node that Mi feeds, S(-i mod 4). A strike on CKBi can open one half of one master write and one
  half of one slave write, so it reaches one storage node of each latch, and each latch restores
  it.
- The master writes of M0 and M2 take D directly. M1 and M3 take MD1 and MD3, which are
  separate inverters of D, so a strike on a data node reaches one master node.
- Each slave node is written from its own master node, Si from M(-i mod 4) (S0 from M0, S1 from
  M3, S2 from M2, S3 from M1). A strike on Mi also pulls its loop neighbour towards the wrong
  value, and this index order sends that pair to two slave nodes that the slave loop restores.
  With Si written from Mi, the same pair reaches two slave nodes that write the slave. A copy of
  an earlier 70-transistor form of this schematic with S1 written from M1 and S3 from M3, struck
  once by the same bench, flipped in 24 of 96 master strikes with CLK falling 100 to 600 ps after
  the strike started, all at 100 or 1000 fC. The schematic as built flips in none.
- The nodes between the two transistors of each clocked inverter (MWPi, MWNi, SWPi, SWNi)
  belong to one write each.

The first form of the circuit had a separate inverter of CLK for every storage node, eight in
all and 70 transistors. Sharing each master node's local clock with the slave node that it feeds
meets the same rule with 62 transistors, and the C-element that drives Q (section Output stage)
brings the cell to 68. The first two forms, with Q from an inverter of S1, went through the strike
run of the last section with no flip. That run struck the storage nodes only while their own latch held, 630
strikes on the first form and 558 on the one built. The run below also strikes them in the other
clock phase.

A strike on CLK, D or Q outside the cell is a transient of the driving cell and of the net, which
no storage cell can mask.

Output stage
------------

Q is driven by a C-element of S1 and S3, the two slave nodes that store not D. Its PMOS stack
pulls Q up only while S1 and S3 are both low, and its NMOS stack pulls Q down only while both are
high. The stage has no node of its own that drives Q through a further gate, so it has no node
whose strike alone can drive Q wrong.

A strike on one slave node moves only that node. It turns off the transistor that it gates in the
stack that holds Q and turns on one transistor of the other stack, whose second transistor stays
off. Neither stack then drives Q, and Q floats on its load and its own diffusion for as long as the
slave takes to restore the struck node. It keeps its level, apart from the charge that it shares
with the inner node of the stack that the strike half opens and the charge that couples through
the gates of the struck node. The largest move of Q while it floats is measured at the smallest
load of the Liberty grid (1 fF), where it is largest, and is given in ``doc/dice_dff_stages.rst``.

Each stack is twice the width of the inverter of S1 that drove Q before (0.8 um NMOS and 1.2 um
PMOS), so that Q is driven as strongly. Each stack is drawn as two stacks of the inverter's
widths in parallel, mirrored about the Q drain, so that every transistor fits its band in one
finger. Their inner nodes (QNA and QNB, QPA and QPB) are not joined.

The stage costs clock to Q, because S1 and S3 now carry twice the gate width of the inverter
between them and Q carries twice the drain. A strike against the write just before CLK rises
delays Q on S1, S3 and their neighbours, where it delayed Q on S1 alone before, because Q now
waits for both S1 and S3. The comparison of both stages is in the section Output stages compared
below.

The stage's own nodes are not storage nodes and can still move Q. A strike of 1000 fC on QPA or
QPB while the cell holds 1 pulls Q down through the PMOS that S3 holds on, and left Q past VDD/2
for 460 ps in the schematic run (section Strikes). A strike on Q itself is a strike on the
output net, as with any output stage.

Transistor sizes
----------------

Every transistor is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um. The widths below are summed
from the CDL.

.. list-table::
   :header-rows: 1

   * - group
     - transistors
     - NMOS width, um
     - PMOS width, um
     - total, um
   * - master keepers, 4 of 0.42n and 0.42p
     - 8
     - 1.68
     - 1.68
     - 3.36
   * - local clocks, 4 inverters of 0.42n and 0.64p
     - 8
     - 1.68
     - 2.56
     - 4.24
   * - master data inverters, 2 of 0.42n and 0.64p
     - 4
     - 0.84
     - 1.28
     - 2.12
   * - master writes, 4 clocked inverters of 0.84n and 1.2p
     - 16
     - 6.72
     - 9.60
     - 16.32
   * - slave keepers
     - 8
     - 1.68
     - 1.68
     - 3.36
   * - slave writes
     - 16
     - 6.72
     - 9.60
     - 16.32
   * - output C-element, two stacks of 0.8n and 1.2p in parallel
     - 8
     - 3.20
     - 4.80
     - 8.00
   * - all
     - 68
     - 22.52
     - 31.20
     - 53.72

sg13g2_dfrbpq_1 has 32 transistors and 19.32 um of channel width, with its reset. The rule of one
write, one local clock and one data path for each node costs the four local clock inverters (8
transistors, 4.24 um) and the two data inverters (4 transistors, 2.12 um). The writes are 61% of
the width, because each is a stack of two that must overcome a keeper. The keepers are small, so
that a write wins against them, and their NMOS and PMOS are equal, so that the NMOS of a loop
neighbour wins the contention that a strike starts.

Every NMOS fits the 1.60 um band and every PMOS the 1.78 um band in one finger. The keepers,
local clocks and data inverters are narrow enough that two of them can stand one above the other
in a band (two NMOS of 0.42 um with 0.21 um of Act.b between them use 1.05 um).

Function
--------

``python -m ifguard.seu capture`` simulates the CDL with 1 fF on Q, the smallest load of the
flip-flop's Liberty grid. D changes while CLK is
high and is taken only at the next rising edge. The test ``tests/test_seu.py`` runs the same
simulation at both corners of the specification and fails if Q is wrong at any read.

.. list-table:: Clock to Q on the schematic (python -m ifguard.seu capture, and --cell kit)
   :header-rows: 1

   * - corner
     - Q rising, ps
     - Q falling, ps
     - sg13g2_dfrbpq_1, Q rising and falling, ps
   * - typ_1p20V_25C
     - 116.0 and 115.2
     - 135.9
     - 150.7 and 146.4
   * - slow_1p08V_125C
     - 180.2 and 178.9
     - 210.0
     - 232.5 and 227.8

These are schematic figures with no wiring, for comparing the circuits. The Liberty of the
flip-flop comes from its extracted layout.

Timing
------

``make characterise`` characterises the netlist that ``signoff extract`` writes from the drawn cell,
at both corners, and sign-off's logic, liberty and arcs checks pass on it. The table below sets the
typical corner of the committed Liberty beside sg13g2_dfrbpq_1's Liberty, as the characterisation
report gives them in its section "Beside the kit at typ_1p20V_25C" (``reports/characterisation.md``,
made by ``make reports`` from a ``make characterise`` run on commit 452c0dc). The kit's figures come
from its own characterisation and are a comparison, not a reference.

.. list-table:: typ_1p20V_25C; clock to Q at 96.6 ps and 23.4 fF, constraints at slews of 18.6 ps
   :header-rows: 1

   * - figure
     - ifg_dice_dff_1
     - sg13g2_dfrbpq_1
   * - clock to Q, Q rising and falling
     - 275.1 and 311.1 ps
     - 259.6 and 246.8 ps
   * - setup, D rising and falling
     - 130.1 and 175.4 ps
     - 112.5 ps
   * - hold, D rising and falling
     - -118.3 and -166 ps
     - -58.7 and -34.2 ps
   * - least pulse width, CLK high and low
     - 114.3 and 152.4 ps
     - 92.6 and 131.1 ps
   * - CLK and D capacitance
     - 38 and 20.71 fF
     - 2.8 and 1.4 fF
   * - leakage, mean of the states
     - 1027 pW
     - 510.5 pW

CLK drives 12 gates and four local clock inverters, and D six gates and two inverters, over wires
that span the cell, so each input loads its driver about 14 times as much as the kit cell's. Plan
the clock tree for it.

Setup and hold nearly cancel: at the fastest slews a rising D must arrive 130.1 ps before CLK and
may change 118.3 ps before it, and a falling D must arrive 175.4 ps before CLK and may change 166 ps
before it. A change of D passes the clocked inverter of each master node, and the master closes on
what has arrived when CLK rises, so the cell samples D 118 to 130 ps before CLK's 50% point when D
rises and 166 to 175 ps before it when D falls. In the Liberty, which adds 2 ps to each bisected
limit, the window in which D must be stable is 11.8 ps wide for a rising D and 9.4 ps for a falling
one.

Setup and hold are the limits at which Q, with 1 fF on it, still settles to the right bit within the
0.8 ns that the characterisation allows after the later of the CLK and D ramps ends; they are not
the point at which clock to Q has grown by 10%. With D at the setup limit, Q can come as late as the
end of that window instead of at the table's clock to Q, so leave that margin on a path that starts
at a flip-flop whose D arrives near its setup.

Layout
------

The generator, ``ifguard/dice.py``, places the transistors in one row, plans every wire of the cell
before it draws one, checks the plan, and then draws the cell. ``make`` builds it with the other
cells, and it passes sign-off's drc, abutment, lvs, pex, lef, original and rebuilt checks.

The placement puts the cell in four groups, one for each local clock CKBi. A group holds the
inverter that makes CKBi, the master node Mi with its write and keepers, and the slave node
S(-i mod 4) that Mi writes, with its write and keepers. The NMOS sit along the bottom of the NMOS
band, the PMOS along the top of the PMOS band, and the N and P transistor of each position share
one x. The output C-element that drives Q ends the cell, with its two stacks mirrored about the Q
drain. The first group starts one grid step further in than the template allows, so that the
drains of CKB0 reach the first Metal2 column clear of the VSS stub beside them.
``tests/test_dice.py`` checks the placement against the CDL transistor by transistor (gate net,
width and the two nets beside each gate), and checks the drain diffusions of the storage nodes
against both spacings of the section Storage.

.. list-table:: Placement of ``tests/test_dice.py`` (50 sites)
   :header-rows: 1

   * - figure
     - value
   * - width
     - 50 sites, 24.00 um
   * - area
     - 151.20 um2, 3.09 times sg13g2_dfrbpq_1 (48.99 um2); the project aims at 1.8 times
   * - nearest same-bit drains of one type (HR.dice.a)
     - 9.735 um (M0 to M2, M1 to M3, S0 to S2, S1 to S3), one group apart
   * - nearest N drain of Xi to P drain of X(i-1) (HR.dice.b)
     - 5.54 um (M1 to M0, M3 to M2, S0 to S3, S2 to S1)

The strips set the width. They take 20.83 um with the inset, and 50 sites is the fewest on which
this placement finds room for every gate head, against 44 with the inverter that drove Q before.
The C-element strip is 2.72 um wide against 0.81 um for the inverter, and the heads of its two S3
gates beside Q must keep clear of the Q pin column, so the inner nodes of its stacks are 0.55 um
wide. The spare width of 3.2 um lies between the strips, where it gives the wiring no help inside
a group. No narrower placement was tried with this wiring.

Wiring
~~~~~~

Every storage node reaches three of the four groups, so with CLK and D ten nets cross the middle of
the cell, more than Metal1 can carry between the contact and head rows. The wiring therefore uses
three layers, each in one direction:

.. list-table::
   :header-rows: 1

   * - layer
     - use
   * - Metal1
     - contact pads; jogs along the contact and head rows and along six partial tracks between them
       (y = 1.22, 1.75, 2.80, 3.32, 4.42 and 5.02 um), reached from a contact by a short stub;
       risers that may join a net's N and P drains, or N and P heads of one gate position
   * - Metal2
     - vertical pieces on the 0.48 um columns of the template, from a jog's Via1 to a trunk's Via2
   * - Metal3
     - horizontal trunks on the 14 tracks of 0.42 um between the rails, one for each net that
       spans more than one column; a trunk may change track through a Metal2 column (a dogleg)

``ifguard/trunks.py`` plans all of it at once as a CP-SAT model (OR-Tools). For every terminal it
chooses a head place within 0.255 um of its gate, a jog row and a Metal2 column within 0.60 um; for
every net a Metal3 track across each gap between columns that it spans; and for every column the
Metal2 levels that each net takes. The model keeps Metal1 of different nets M1.b apart as exact
boxes, leaves no Metal1 notch within a net, keeps heads Gat.b apart, keeps Metal2 and Metal3 of
different nets M2.b and M3.b apart at their via ends, and makes every Metal2 piece long enough for
M2.d. No Metal2 comes within 0.355 um of a rail's centre: a block's power grid lands via stacks
from its straps on the rails, and their Metal2 is 0.29 um across the rail, so the cell keeps M2.b
from any place along the row where a stack may fall. The Metal3 tracks at 0.42 um and 5.88 um can
carry trunks but take no Via2. CLK and D each take a Metal2 pin piece that crosses two Metal3 tracks left free at its
column and at both neighbours, so that a router can reach it from Metal3. Q is a Metal1 column on
a Metal2 track.

The generator prints a demand table first: every terminal with the columns that it can reach, and
for every cut between columns the nets that must cross it against the 14 tracks. ``make plans``
then solves the assignment from scratch with one worker, a fixed seed and limits in deterministic
time, first to find an assignment with no objective and then to improve it for 20 deterministic
seconds towards fewer doglegs and less Metal2. Where no assignment exists, it solves again with
every terminal as an assumption and fails, naming the nets and terminals of the conflict. The plan
is committed as ``cells/ifg_dice_dff_1/ifg_dice_dff_1.plan.json``, with a hash of the placement
(the routing channel that the floorplan gives) and a hash of the model as CP-SAT reads it, with the
solver's settings and version.

The generate stage never searches. It fails at once, naming the cell and ``make plans``, where
the committed plan is missing, cut short, of another cell, or made for another placement or
model. Otherwise it fixes every choice of the plan in a copy of the model, lets propagation set
the other variables, and gives that whole assignment to the solver as a hint, with presolve off,
because presolve would set the variables that it eliminates afresh. A choice that the model cannot
take, such as a drop column out of a terminal's reach, is refused before anything is drawn, with
the net named. The plan that the solver returns is written to
``build/plans/ifg_dice_dff_1.plan.json``, every later stage and test reads it from there, and
sign-off's ``rebuilt`` holds it equal to the committed one. In the build of this change the solve
from scratch took 389 s on one core and the confirmation from the hint 0.8 s of solver time, with
about 5 s to build the model.

Before drawing, the plan is rebuilt as shapes and checked on its own: spacing between nets and
notches within a net on Metal1, Metal2 and Metal3, Via1 and Via2 enclosure on every side and at two
ends, the least area of every metal piece (M1.d, M2.d, M3.d) and that every net is one piece.
Nothing is drawn from a plan that fails.

.. list-table:: Plan of the drawn cell (``make``, at the commit that drew it)
   :header-rows: 1

   * - figure
     - value
   * - terminals
     - 96, on 45 Metal2 columns
   * - Metal3 trunk pieces
     - 26, on 12 of the 14 tracks (none on the two in the rails' bands), with 10 doglegs
   * - Metal2 pieces, Via1, Via2
     - 72, 96, 77
   * - jogs by row
     - 90 along the partial tracks, 6 along the contact and head rows; no riser
   * - CLK and D pins
     - Metal2 at x = 1.68 um (y 2.52 to 4.62 um) and x = 1.20 um (y 1.68 to 3.32 um)
   * - solve time
     - 412.4 deterministic s to find (310 s), 20 to improve (35 s), one core

The kit's ``run_drc.py`` with its default decks and no density reports no violation on the drawn
cell, and its ``run_lvs.py`` matches it with one ptap1 and one ntap1 (``make taps``).
``tests/test_row_ends.py`` runs the kit's DRC on three rows of the cell beside every other cell,
upright and mirrored.

Strikes
-------

``make seu-schematic`` strikes every internal node of the schematic with the double-exponential
current of the upset study (rise 20 ps, fall 200 ps), at 20, 100 and 1000 fC, at tt and 27 C, with
1 fF on Q. A node at 1 is pulled down and a node at 0 up, except across CLK rising, where a
storage node or Q is pushed against the level that the write brings. The stored bit is read from
every storage node and Q 3 ns after the strike, and a strike flips if any of them differs from a
run with no strike.

The same runs give two figures of Q. Where the cell holds its bit, the Q wrong time is the time
within 3 ns of the strike that Q spends past VDD/2 on the wrong side, with Q's largest move
towards that side as a share of VDD. In the edge runs, clock to Q runs from CLK's rising crossing
of VDD/2 to Q's last crossing towards the new bit. Both are read from the same waveform as the
flip, and a waveform that lacks Q or ends before the window fails the strike.

.. list-table:: Runs
   :header-rows: 1

   * - run
     - stimulus
     - nodes
   * - hold_clk_high
     - bit stored at a rising edge, D set opposite, CLK held high (the master holds)
     - every node
   * - hold_clk_low
     - the same, then CLK falls before the strike (the slave holds)
     - every node
   * - edge
     - bit stored, CLK low, D opposite; the strike starts 50 ps before CLK rises
     - every node; the new bit must be taken
   * - clk_fall_0ps to clk_fall_600ps
     - bit stored, D equal to it, CLK falls 0, 100, 300 or 600 ps after the strike starts
     - master nodes

The same runs strike every internal node of sg13g2_dfrbpq_1, read from the kit's CDL, with
RESET_B held high. It must flip in at least one run of each kind (a storage node holding, an
enable node with D opposite, a master node with CLK falling 100 ps or later), which shows that
the bench can flip a cell at all.

In the run below (``make seu-schematic``, 259 s on 8 workers), none of the 726 strikes on
ifg_dice_dff_1 flips its bit, and no strike on one of its eight storage nodes leaves Q past VDD/2
on the wrong side. While Q floats after such a strike, it moves at most 32% of VDD towards the
wrong side, with 1 fF on Q. Q is left wrong only by strikes on Q itself and on the inner nodes
QPA and QPB of the output stage. sg13g2_dfrbpq_1 flips in 107 of 336, in every kind of run, from
20 fC upwards. The run is on the schematic, with no wiring. The upset study repeats it on the
extracted layout, with bisection of the critical charge, once the layout exists.

The same runs on the netlist that ``signoff extract`` writes from the drawn cell, with its wiring
capacitance, at 20 and 1000 fC (``make seu-extracted``, 142 s on 8 workers), give the figures
beside the schematic's below. The extraction names the inner nodes of the output stacks by place,
so the run finds QNA, QNB, QPA and QPB by the transistors around them.

.. list-table:: Strikes at tt and 27 C with 1 fF on Q
   :header-rows: 1

   * - netlist
     - strikes
     - flips
     - storage-node strikes that leave Q wrong
     - largest move of Q after a storage-node strike
     - clock to Q in the edge runs, no strike
   * - schematic (20, 100 and 1000 fC)
     - 726
     - 0
     - 0
     - 32% of VDD
     - 119 ps rising, 136 ps falling
   * - extracted (20 and 1000 fC)
     - 484
     - 0
     - 0
     - 28% of VDD
     - 190 ps rising, 232 ps falling

In both, Q is left wrong only by strikes on Q itself and on QPA and QPB. The wiring adds 71 ps
to the rising clock to Q and 96 ps to the falling one at this load. The full tables follow, the schematic's first.

.. include:: dice_dff_strikes.rst

.. include:: dice_dff_strikes_extracted.rst

Output stages compared
----------------------

Q was first driven by an inverter of S1. ``make seu-stages`` strikes the schematic with each
output stage on every node, while the cell holds and across CLK rising, at tt 27 C and ss 125 C
with 1 fF on Q, and simulates clock to Q with no strike. The former schematic is kept as
``tests/cases/ifg_dice_dff_1_q_inverter.cdl`` for this run only.

The C-element was to replace the inverter only if no strike on a storage node glitches Q and its
clock to Q stays within 1.3 times the inverter's at both corners. No storage-node strike glitches
Q with the C-element, against up to 975 ps of wrong Q after strikes on M0, M3, S0, S1 and S2 with
the inverter. Its slower edge (Q falling) is 1.25 times the inverter's at both corners. Its rising
edge alone is 1.45 times at tt and 1.44 times at ss, because the inverter's rising edge is the
faster of its two. The slower edge bounds a path, so the C-element is kept.

A strike of 1000 fC against the write, 50 ps before CLK rises, delays Q to between 589 and 960 ps
after the edge with the C-element on every storage node (tt). With the inverter, the same strikes
delayed Q to between 574 and 931 ps on M0, M2, M3, S1 and S2, and left M1, S0 and S3 under 160 ps.
Only that one strike time was run.

.. include:: dice_dff_stages.rst
