ifg_dice_dff_1, the DICE flip-flop
==================================

ifg_dice_dff_1 is a rising-edge D flip-flop with one output, Q. It holds its bit twice, in a
master latch and a slave latch, and each latch holds it on four nodes in a dual interlocked
storage cell (DICE). A strike on any one node of the cell does not change the stored bit. The
schematic is ``cells/ifg_dice_dff_1/ifg_dice_dff_1.cdl``. It is written apart from the layout,
which is not finished yet (pending row ``cell:ifg_dice_dff_1``, and the section Layout below).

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
     - an inverter of S1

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
meets the same rule with 62 transistors. Both forms went through the strike run of the last
section with no flip. That run struck the storage nodes only while their own latch held, 630
strikes on the first form and 558 on the one built. The run below also strikes them in the other
clock phase.

A strike on CLK, D or Q outside the cell is a transient of the driving cell and of the net, which
no storage cell can mask. Q itself is driven from S1 alone, so a strike on S1 is seen on Q as a
glitch while the slave restores S1. The stored bit is kept.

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
   * - output inverter, 0.8n and 1.2p
     - 2
     - 0.80
     - 1.20
     - 2.00
   * - all
     - 62
     - 20.12
     - 27.60
     - 47.72

sg13g2_dfrbpq_1 has 32 transistors and 19.32 um of channel width, with its reset. The rule of one
write, one local clock and one data path for each node costs the four local clock inverters (8
transistors, 4.24 um) and the two data inverters (4 transistors, 2.12 um). The writes are 68% of
the width, because each is a stack of two that must overcome a keeper. The keepers are small, so
that a write wins against them, and their NMOS and PMOS are equal, so that the NMOS of a loop
neighbour wins the contention that a strike starts.

Every NMOS fits the 1.60 um band and every PMOS the 1.78 um band in one finger. The keepers,
local clocks and data inverters are narrow enough that two of them can stand one above the other
in a band (two NMOS of 0.42 um with 0.21 um of Act.b between them use 1.05 um).

Function
--------

``python -m ifguard.seu capture`` simulates the CDL with a 2 fF load on Q. D changes while CLK is
high and is taken only at the next rising edge. The test ``tests/test_seu.py`` runs the same
simulation at both corners of the specification and fails if Q is wrong at any read.

.. list-table:: Clock to Q on the schematic (python -m ifguard.seu capture, and --cell kit)
   :header-rows: 1

   * - corner
     - Q rising, ps
     - Q falling, ps
     - sg13g2_dfrbpq_1, Q rising and falling, ps
   * - typ_1p20V_25C
     - 84.9 and 88.3
     - 112.5
     - 154.4 and 149.7
   * - slow_1p08V_125C
     - 132.2 and 138.2
     - 174.2
     - 238.2 and 233.2

These are schematic figures with no wiring, for comparing the circuits. The Liberty of the
flip-flop comes from its extracted layout.

Layout
------

The layout is not finished, so the cell has no GDS, LEF or Liberty yet and cannot be placed. Its
generator, ``ifguard/dice.py``, places the transistors and gives every gate its contact head. It
does not yet route them.

The placement puts the cell in four groups, one for each local clock CKBi. A group holds the
inverter that makes CKBi, the master node Mi with its write and keepers, and the slave node
S(-i mod 4) that Mi writes, with its write and keepers. The NMOS sit along the bottom of the NMOS
band, the PMOS along the top of the PMOS band, and the N and P transistor of each position share
one x. The output inverter that drives Q ends the cell. ``tests/test_dice.py`` checks the
placement against the CDL transistor by transistor (gate net, width and the two nets beside each
gate), and checks the drain diffusions of the storage nodes against both spacings of the section
Storage.

.. list-table:: Placement of ``tests/test_dice.py`` (44 sites)
   :header-rows: 1

   * - figure
     - value
   * - width
     - 44 sites, 21.12 um
   * - area
     - 133.06 um2, 2.72 times sg13g2_dfrbpq_1 (48.99 um2); the project aims at 1.8 times
   * - nearest same-bit drains of one type (HR.dice.a)
     - 9.31 um (M1 to M3, S1 to S3), one group apart
   * - nearest N drain of Xi to P drain of X(i-1) (HR.dice.b)
     - 5.34 um (M3 to M2, S2 to S1)

Routing sets the width. Each latch is a ring of four nodes, so two of its node nets always span
most of the cell, and both latches, CLK and D cross the middle of the cell together: about 12
nets at one place, on Metal1 and Metal2 only. Every drain that joins the NMOS band to the PMOS band
needs a Metal1 riser between the gate heads, and the heads beside it must keep 0.34 um away,
which widens the cell by about one head pitch for each riser. With every riser given that room,
the grid router of ``ifguard/route.py`` still left 350 to 800 grid nodes too close to another
net after 30 to 60 rounds at 40, 44 and 48 sites. A routed cell will need a floorplan with fewer
nets across its middle, or heads in two rows so that the risers have room.

Strikes
-------

``make seu-schematic`` strikes every internal node of the schematic with the double-exponential
current of the upset study (rise 20 ps, fall 200 ps), at 20, 100 and 1000 fC, at tt and 27 C. A
node at 1 is pulled down and a node at 0 up. The stored bit is read from every storage node and Q
3 ns after the strike, and a strike flips if any of them differs from a run with no strike.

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
     - every node outside the loops; the new bit must be taken
   * - clk_fall_0ps to clk_fall_600ps
     - bit stored, D equal to it, CLK falls 0, 100, 300 or 600 ps after the strike starts
     - master nodes

The same runs strike every internal node of sg13g2_dfrbpq_1, read from the kit's CDL, with
RESET_B held high. It must flip in at least one run of each kind (a storage node holding, an
enable node with D opposite, a master node with CLK falling 100 ps or later), which shows that
the bench can flip a cell at all.

In the run below (``make seu-schematic``, 251 s on 8 workers), none of the 606 strikes on
ifg_dice_dff_1 flips its bit. sg13g2_dfrbpq_1 flips in 93 of 312, in every kind of run, from 20 fC
upwards. The run is on the schematic, with no wiring. The upset study repeats it on the extracted
layout, with bisection of the critical charge, once the layout exists.

.. include:: dice_dff_strikes.rst
