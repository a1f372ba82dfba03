ifguard user guide
==================

ifguard gives you upset-hardened standard cells for IHP SG13G2 at 1.2 V on a row of their own,
6.30 um high on the site IfgSite. Every cell encloses its NMOS in a p+ ring tied to VSS and its
PMOS in an n+ ring tied to VDD, and ifg_dice_dff_1 stores its bit in two DICE loops of four nodes
each. This guide tells you how to build the library, how to place it in a block, how to read its
reports, and what you must still do yourself.

Building the library
--------------------

You need the IHP SG13G2 kit under ``$PDK_ROOT/ihp-sg13g2``, Magic, ngspice, KLayout with its
Python module (name that Python in ``PYTHON_EXE``), GNU make and the ``signoff`` command. Two
commands do everything on a fresh machine:

.. code-block:: sh

   make        # build every view into build/
   make test   # build, then run the tests, the tap check, the hardening deck and the sign-off

Only a sign-off run whose last line is ``SIGNOFF PASS`` is signed off. Today it ends in
``SIGNOFF OPEN``, because some items are still open (see below).

You find the views here:

.. list-table::
   :header-rows: 1

   * - view
     - path
   * - LEF of the site and the cells
     - ``lef/``
   * - Liberty, typical (1.20 V, 25 C) and slow (1.08 V, 125 C)
     - ``lib/``
   * - Verilog models with timing checks
     - ``verilog/ifguard.v``
   * - Magic Tcl of each cell, and its CDL schematic
     - ``cells/CELL/``
   * - GDS of each cell
     - ``build/gds/``, after ``make``
   * - datasheet of each cell
     - ``doc/datasheets/CELL.rst``

Reading a datasheet
~~~~~~~~~~~~~~~~~~~

Each datasheet gives the cell's function, pins and area, and its figures at the typical and slow
corners at one stated slew and load. Every figure stands beside the nearest kit cell in two
columns. The first is the kit cell's extracted netlist run through the same characterisation bench
as the ifguard cell, at the same corner, slew and load, and the ratio is taken against it. The
second is the kit's own Liberty, which reads up to 15% slower than ngspice on the kit's extracted
cells, so compare the ratio and not the kit's tables. A figure that a cell lacks prints as none.
The delay plot shows both cells simulated over the Liberty's load range, with each Liberty's
points marked.

The inverter's and buffer's datasheets add the FO4 delay as ngspice gives it and as a timing tool
interpolates it from the Liberty. The Liberty's seven loads are sparse at small loads, so the
interpolated FO4 delay reads low, most on the falling edge. A grid with more small loads gives the
simulated figure within about 1%. These figures are quoted from ``reports/fo4.md``, which ``make
fo4`` writes outside ``make`` and CI, and the page names the commit of that run. The flip-flop's
datasheet adds the critical charge of every storage node of ifg_dice_dff_1 at 27 C and of
sg13g2_dfrbpq_1 at 25 C, quoted from the sign-off figures of ``reports/seu.md``, with the commit that
they were made on. Run ``make fo4`` or ``make reports`` after a change to a cell, then ``make
views``, so that the pages quote figures of the cell as it is drawn.

Placing the cells in a block
----------------------------

``make platform`` writes an OpenROAD-flow-scripts platform into
``build/platform/ifguard-sg13g2/`` from the views that you built. Point the flow at it with
``PLATFORM=ifguard-sg13g2`` and ``PLATFORM_DIR`` set to that folder, as ``make block`` does for
the example in ``block/``. The platform uses only ifguard cells: ifg_buf_4 as the minimum buffer,
the ABC driver and the clock buffer, ifg_tap as the tap cell and ifg_fill_4, then ifg_fill_1, as
the fill, and ifg_tiehi (L_HI) and ifg_tielo (L_LO) as the tie cells that carry your design's
constants. The rows must not be mixed with kit cells, whose rows are 3.78 um high.

The power grid may drop its via stacks from the straps onto the Metal1 rails anywhere along a row.
Inside the cells, Metal2 stays at least 0.355 um from each rail's centre, so that the Metal2 of a
stack (0.29 um across the rail) keeps M2.b from it. If you write your own power grid, keep the
stacks' Metal2 within that band. The pins of ifg_dice_dff_1 are its Metal2 pin columns (CLK and
D) and its Metal1 column (Q). The rest of each net is an obstruction in the LEF, so the router
reaches a pin only where the cell offers it.

``make block`` routes the example and ``reports/block.md`` compares it with the same function
built from the kit's cells on the stock platform.

Density outside the rows
~~~~~~~~~~~~~~~~~~~~~~~~

The guard rings leave no room for filler inside the rows. You must therefore meet these rules of
the SG13G2 Layout Rules outside the hardened rows:

- GFil.g, at least 15% GatPoly over the chip. The cells carry 0 to 16% GatPoly
  (``reports/density.md``).
- AFil.g and AFil.g2, at least 35% Activ over the chip and 25% in any 800 by 800 um window.
  ifg_fill_4 carries 45.30% Activ, and the platform fills a row with it before ifg_fill_1 (14.29%),
  so a large area of the platform's fill meets both. If your own flow fills with ifg_fill_1 alone,
  keep large empty core areas out of the rows, or fill them with Activ filler outside the rows.

The cells themselves stay under 55% Activ, so no mix of cells and fill breaks AFil.g1 or AFil.g3.

LVS of a block with the kit's deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Abutted cells share their ring bars, so in the kit's LVS all the rings of one band extract as one
ptap1 and one ntap1. The kit compares the area and perimeter of a tap device with the schematic,
and it sums the perimeters of parallel devices, while shared edges drop out of the drawn ring.
Five abutted ifg_buf_4, for example, extract with a perimeter of 93.84 um against 117.6 um for the
five cells' tap devices. Write one merged ptap1 and one ntap1 for each band in your block
schematic, with the area and perimeter of the drawn rings. Sign-off's own LVS treats taps as wires
and is not affected.

Timing a cycle that a strike may hit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A strike on a master node of ifg_dice_dff_1 shortly before CLK rises does not flip the cell, but it
delays Q: the struck node must recover before the slave takes the new bit. In the grid of ``make
seu-corners`` on commit bcf855f, with D opposite and the strike 50 ps before CLK rises, Q arrived
up to 1282 ps after CLK at typ and 27 C and up to 1632 ps at slow and 27 C (1700 ps at slow and
-40 C), against about 220 ps unstruck at typ. If a path must meet timing in the cycle that a strike
hits, time it with this edge window as the flip-flop's clock to Q. The study strikes at this one
time only, so the window can be longer for a strike at another time around the edge. At slow, four
such strikes on M0 and its write stack had not settled 3 ns after the strike, so the window there
may be longer than the figure given (``seu:grid_undecided``).
``reports/seu.md`` gives the figure from each run.

Tie cells
~~~~~~~~~

Connect a constant to L_HI of ifg_tiehi or L_LO of ifg_tielo, never to a rail, as the flow does
through the platform. Each tie is a chain of four devices. A diode-connected device sets the first
node, and every later node is driven by one device type only: in ifg_tiehi, n1 and n3 are held low
by NMOS drains and n2 and L_HI high by PMOS drains, and ifg_tielo is the mirror of it. A strike on
n+ diffusion in the substrate can only pull its node down, and one on p+ diffusion in NWell can only
pull it up, so every strike pushes its node the way that keeps the next device on. The output
carries only the diffusion of its own value, so no strike reaches it that drives it the wrong way.
What moves the output is coupling from a struck internal node through the output device's
gate-to-drain capacitance, and the output device pulls it straight back.

The sign-off benches ``seu_tiehi`` and ``seu_tielo`` strike every node at 20 and 1000 fC at typ
and 27 C on the extracted netlist, in the senses that its diffusions allow, with 1 fF and 1.2 pF
(the smallest and largest load of the Liberty grid) on the output. In the sign-off run of
``.ci/run`` on a clean clone of commit 2e97881, the output never came past VDD/2 (0 ps in every
run). Its largest move towards the wrong value was 9.28% of VDD on L_HI (1000 fC pulling n3
down, 1 fF) and 6.69% on L_LO (1000 fC pulling n3 up, 1 fF), and under 0.05% at 1.2 pF. The bench
reports the move and sets no limit on it, because it is coupling and not a wrong value. The
datasheets give each tie's leakage and the current that its output gives when held 10% of VDD from
its value, beside sg13g2_tiehi and sg13g2_tielo on the same bench.

Reading the reports
-------------------

``reports/hardening.md`` comes from ``make hardening``. It lists each hardening rule with its
value and the number of violations, which must be 0, and the least spacing of every storage node
pair that a rule names. It also shows the runs of the kit's own DRC and, for each tightened value of
``rules/tightened.json``, whether the kit's deck applied it. Two values are not applied today,
because the kit's deck ignores them. The project's own rules HR.lu.a and HR.lu.b enforce them
instead.

``reports/seu.md`` comes from the sign-off run of the upset study. A node is struck only in the
senses that its diffusions allow: down where it has n+ diffusion, up where it has p+ diffusion. A
write stack node between two NMOS is never pulled up, so the report lists such a run as not struck
and counts these runs for each temperature. For each storage node it gives
the critical charge, or "none up to 1000 fC" where no strike in the range flipped the bit, beside
the node's distance to its same-bit partner and to its N to P partner. It then gives the other
internal nodes, the strikes with CLK falling, the kit's latch and flip-flop as the reference, and
the full grid over temperature and corner, where ``make seu-corners`` and ``make seu-150`` ran on
the same build. A row marked undecided is a strike after which a node had not reached either level
when it was read. It is not a pass.

What is not signed off yet
--------------------------

``signoff/pending`` lists every open item. Today two wave 2 cells, the DICE latch and the flip-flop
with reset, are not drawn. The kit does not apply the tightened latch-up
values. One strike in the full grid at slow and -40 C stayed undecided, on the layout before the
flip-flop's Metal2 kept out of the rails' bands, and the grid has not run on today's layout. Some
CI stages are over their time budgets, and ifg_dice_dff_1 is 3.09 times the area of
sg13g2_dfrbpq_1, against an aim of 1.8 times. No release is cut while the list holds a row.
