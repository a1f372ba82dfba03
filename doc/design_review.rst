Design review
=============

This table follows every finding on the plan of ifguard, with its failing case, its severity, the
fix that the project carries, and the test or run that covers it today. Where nothing covers it
yet, the row names the line of ``signoff/pending`` that keeps it open, or says that no test covers
it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The committed views were overwritten in place by the build, so ``rebuilt`` compared each
       file with itself and passed while git kept stale views.
     - high
     - Every stage writes only under ``build/``. ``make views`` copies to the committed paths, and
       CI never runs it.
     - ``rebuilt`` in ``signoff run``, which pairs ``lef/*.lef`` with ``build/lef/*.lef``, each
       ``cells/CELL/CELL.tcl`` with ``build/tcl/CELL.tcl``, ``lib/*.lib`` with
       ``build/lib/*.lib``, ``verilog/ifguard.v`` with ``build/verilog/ifguard.v``, and
       ``doc/datasheets/*.rst`` and ``doc/datasheets/*.svg`` with the datasheets that
       ``make datasheets`` writes under ``build/doc/datasheets/``.
   * - R2
     - The kit's ``run_drc.py`` logs a failed deck as "generated an exception", skips a report it
       cannot parse, keeps old reports in ``--run_dir`` and exits 1 for both violations and
       crashes.
     - high
     - The wrapper empties its run folder, requires the exact report and every category, fails on
       those log lines and reads exit status 1 from the log.
     - ``ifguard/kitdrc.py``, run by ``make hardening`` on every cell and the row. In
       ``tests/test_kitdrc.py`` a stand-in ``klayout`` that exits 1 for the latchup table
       (``test_klayout_that_exits_one_for_one_table_fails``), one that truncates the report
       (``test_truncated_report_fails``) and one that writes none beside a stale report
       (``test_stale_report_in_the_run_folder_fails``) each fail the run, and so does a report
       without LU.b (``test_report_without_an_expected_category_fails``). With ``--mp=1`` the
       runner itself raises in the first three, so the wrapper fails there on the traceback in
       its log. ``test_truncated_report_fails`` also fails a truncated report in the wrapper's own
       parser.
   * - R3
     - The kit deck merges its own defaults over ``--drc_json``, so a tightened LU_b is never
       applied, and LU.a runs only in the extra-rules deck.
     - high
     - HR.lu carries the tightened values in the project's deck. The wrapper reports every key of
       ``rules/tightened.json`` as applied, not applied or not run.
     - ``make hardening`` reads LU.b as 20.0 um in force (not applied) and finds no LU.a (not
       run), rows ``tightened:LU_b`` and ``tightened:LU_a`` in ``signoff/pending``
       (``reports/hardening.md``). It fails on such a key without its row, and on a row whose key
       is applied (``tests/test_kitdrc.py``::``test_unlisted_gap_or_stale_row_fails``). In the
       same file ``test_clean_cell_and_the_values_in_force`` reads both states from a real run,
       ``test_value_in_either_form`` counts a description that shows the tightened value in
       either form as applied, and ``test_static_check_fails`` fails LU_b at 20.005 um and Cnt_b
       at 0.175 um. The ``lu_b_relaxed`` fault in the ``faults`` check of ``signoff run`` fails
       ``make tightened``.
   * - R4
     - Two 0.15 um half bars in one 0.48 um site leave a 0.18 um notch under Act.b, so every
       ifg_fill_1 placement would fail.
     - high
     - One-site cells draw no side bars of their own. ifg_fill_1 continues the four ring bars
       across its site and leaves its middle open, so each neighbour's ring is closed by its own
       half bars. Side bars are 0.15 um halves. The pSD over a p+ side bar is a strip centred on
       the cell edge, and ifg_fill_1 covers its whole p band with one pSD rectangle.
     - ``drc`` and ``abutment`` in ``signoff run``, whose array sets ifg_fill_1 beside every row
       cell in every flip. That array starts and ends each row with ifg_tap, so
       ``tests/test_row_ends.py``::``test_abutted_rows_pass_the_kit_drc`` (row ``ends_in_fill``)
       runs the kit's DRC on rows that end in ifg_fill_1 (``abutment:ifg_fill_1_row_end``). The
       ``routed`` check also runs the kit's DRC on the routed block, whose gaps the flow fills
       with ifg_fill_1.
   * - R5
     - A wave 1 block with reset or constants needs wave 2 cells, and the kit platform names kit
       cells.
     - high
     - The wave 1 block was a Johnson counter and shift register with no reset or constants, and
       the generated platform names only ifguard cells. Since the tie cells landed, the platform
       names them, and the block carries a 2-bit constant code that synthesis maps to them.
     - ``tests/test_platform.py``::``test_platform_names_no_kit_cell`` finds none of the kit's
       cells in the generated config.mk or Tcl, and ``test_cell_of_another_kit_fails`` fails the
       generator on a cell nokit_buf_4 named for the flow. ``make test`` routes ``block/`` with
       the generated platform in the block flow (``make block-flow``, which ``make block`` also
       uses), and the ``routed`` check of ``signoff run`` runs the kit's DRC deck and sign-off's
       LVS on it, and fails it unless the block holds every row cell, the ties too.
       ``block/ifg_block.v`` holds no reset.
   * - R6
     - The stages added up to more than the CI limit, hardening and the upset study ran twice, and
       ngspice took two cores per run.
     - high
     - Hardening runs once, as ``make hardening`` in ``make test``, and the study once, as the
       sign-off bench ``seu_dice_dff_1``. One ngspice process covers a table row with one
       thread. The budget is set for 2 cores.
     - ``reports/ci-time.md``, the stage times of a real ``.ci/run`` on 2 cores, which now runs
       the block flow in ``make test`` and the upset study in ``signoff run``. The datasheet
       stage, over its wave 2 budget, stands in ``signoff/pending`` as ``aim:datasheet_time``.
       ``.ci/run`` prints the time of each stage and of the whole run, and no check fails a run
       that is over the limit.
   * - R7
     - Rings drawn as plain psd and nsd give no ptap1 or ntap1, yet sign-off's LVS matches,
       because it treats both as wires.
     - medium
     - Every cell carries ``sub!`` on the Substrate marker and ``well`` on NWell, on the TEXT
       layer. An own check runs the kit's ``run_lvs.py`` on each cell and counts the tap devices
       of each ring.
     - The texts: ``tests/test_build.py``::``test_draw_writes_finished_gds`` and
       ``tests/test_layout.py``::``test_tap_texts``. The tap check, ``make taps``, runs the kit's
       ``run_lvs.py`` in compare mode on every cell in ``make test`` and fails unless each cell
       matches and each ring gives exactly one tap. The planted psd ring (the ``psd_ring`` fault,
       ``tests/faults/psd_ring.patch``) is caught by it in the ``faults`` check of ``signoff
       run``. ``tests/test_taps.py`` holds its cases (``test_matched``, ``test_mismatched``,
       ``test_two_ptap1``, ``test_no_ptap1``). The tap check is a gate of ``make test`` and not a
       sign-off bench (finding L1).
   * - R8
     - A 0.13 um gate cannot carry the 0.30 um of poly that its contact needs.
     - medium
     - The gate over Activ is a straight 0.13 um rectangle, and one rectangular head outside Activ
       carries the contact.
     - ``drc`` and ``lvs`` of every cell in ``signoff run``, the Gat.d and Cnt.e rows of
       ``tests/test_template.py`` (``test_step_past_bound_fails`` and
       ``test_value_at_bound_passes``), and ``tests/test_layout.py``::``test_gates_straight_across_activ``,
       which requires every gate over a device to be 0.13 um long and every head contact to keep
       Cnt.e from Activ.
   * - R9
     - One pSD edge either makes the NMOS P+ or the p+ bars N+.
     - medium
     - The template holds pSD as named rectangles, each with its rule, and the draw stage writes
       exactly those rectangles.
     - ``drc`` and ``lvs`` of every cell, the pSD rows of ``tests/test_template.py``
       (``test_step_past_bound_fails`` and ``test_value_at_bound_passes``),
       ``tests/test_build.py``::``test_draw_writes_finished_gds``, which compares the GDS's pSD
       with the named rectangles, and the tap check (``make taps``).
   * - R10
     - With an empty HOME and ``$PDK`` naming another kit, ngspice finds no PSP model.
     - medium
     - The characteriser loads the PSP model by path under ``$PDK_ROOT/ihp-sg13g2`` with
       ``pre_osdi`` in each deck, and runs ngspice with HOME set to the run's own folder. The Magic
       runner likewise sets ``PDK=ihp-sg13g2`` for the kit's start-up file.
     - ``.ci/run``, which runs everything with an empty HOME, the Magic stages and the
       characterisation included. ``tests/test_characterise.py``::``test_run_that_stops_early_fails``
       runs ngspice on a deck of the characteriser's header, and
       ``tests/test_sequential.py``::``test_clock_to_q_against_a_plain_measure`` simulates the
       extracted flip-flop under the same header.

Found while settling the row template
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A 0.31 um pSD strip centred on the cell edge covers a 0.15 um half bar by only 0.005 um,
       under pSD.c1 (0.03 um).
     - high
     - The strip is 0.36 um wide, centred on the edge, which is 0.03 um past the half bar on both
       sides and wider than pSD.a.
     - The row ``pSD.c1 strip over half bar`` of ``tests/test_template.py``
       (``test_step_past_bound_fails`` and ``test_value_at_bound_passes``), and ``drc`` and
       ``abutment``.
   * - T2
     - Magic's ``ntap`` type writes nBuLay (32/0) over all of the NWell that it touches, which
       adds a buried layer to every cell and broke NBL.a and NBL.f in the tie plates.
     - high
     - The n+ bars are painted as ``nsd``, which gives the same N+ Activ in NWell
       without nBuLay. The kit's LVS still sees ntap1 from NWell and the ``well`` text.
     - ``drc`` of every cell, and the nbulay table of the kit's DRC, which ``make hardening`` runs
       on every cell and on the abutted row.
   * - T3
     - Magic derives pSD from its paint and cannot draw the strips that reach past the cell edge.
     - medium
     - The draw stage replaces Magic's pSD with the template's named rectangles.
     - ``tests/test_build.py``::``test_draw_writes_finished_gds`` and ``drc``.
   * - T4
     - The plan kept each gate head 0.14 um from Activ, which leaves the PMOS band 1.50 um wide.
     - low
     - The head sits Gat.d (0.07 um) from Activ, so its contact is exactly Cnt.e (0.14 um) away,
       and the PMOS band is 1.78 um wide.
     - The Gat.d and Cnt.e rows of ``tests/test_template.py`` (``test_step_past_bound_fails`` and
       ``test_value_at_bound_passes``), and ``drc``.
   * - T5
     - A Metal1 strap across a middle bar would block the input and output columns that must
       cross it.
     - medium
     - Each middle bar is contacted and strapped to its rail by a Metal1 strap 0.09 um inside
       each side edge, so that neighbours' straps stay M1.b apart.
     - ``drc`` and ``abutment``, and the row ``M1.b straps of neighbours`` of
       ``tests/test_template.py`` (``test_step_past_bound_fails`` and
       ``test_value_at_bound_passes``).

Found by running the kit's own decks
------------------------------------

These findings came from running the kit's ``run_lvs.py`` on the first row cells and from a probe
of a row of them through OpenROAD-flow-scripts and the kit's density deck.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The kit's LVS (flat and deep) reported "Netlists don't match" on ifg_inv_2, ifg_tap and
       ifg_fill_1 while sign-off's lvs passed them. The schematics tied the bodies to the rails and
       wrote the rings as ``X... ptap1`` calls, which the kit's reader does not take as devices,
       and ``run_lvs.py`` exits 0 on a mismatch.
     - high
     - Every schematic puts the NMOS bodies on ``sub`` and the PMOS bodies on ``well`` and writes
       each ring as ``R... VSS sub ptap1`` and ``R... VDD well ntap1``, with the area and perimeter
       that ``Template.ring`` gives from the row template. The kit's LVS compares both exactly.
       ifg_fill_1 carries a second ``sub!`` text on its open p+ middle bar, because that bar is a
       separate piece of Activ and the kit takes an unmarked one as a plain tie that shorts VSS
       to the substrate.
     - ``make taps`` in ``make test``, which runs the kit's LVS in flat mode on all five cells and
       reads its log and result database and never its exit status
       (``tests/test_taps.py``::``test_matched`` for each cell), and
       ``tests/test_schematics.py``::``test_rings_are_tap_devices``, which holds each schematic's
       tap lines to the template. Deep mode matched ifg_inv_2, ifg_tap and ifg_fill_1 at commit
       eea1197, and no test or check runs it.
   * - K2
     - ifg_tap and ifg_fill_1 were ``CLASS CORE``, so the flow wrote 2,515 of them into the final
       netlist of a 200-inverter probe and counted them in utilisation. Their solid tie plates
       covered 92.4% of their area with Activ, and a block of ifg_inv_2 with the rest in fill and
       taps broke AFil.g1 and AFil.g3 at 67.6% in the kit's density deck.
     - high
     - ifg_tap is ``CLASS CORE WELLTAP`` and ifg_fill_1 ``CLASS CORE SPACER``. ifg_tap is a
       closed pair of rings, strapped like every cell, and ifg_fill_1 continues the four ring bars
       with its middle open, at 38.69% and 14.29% Activ. No cell is over 55%, so no mix of cells
       and fill can break AFil.g1 or AFil.g3. GatPoly stays under GFil.g in the rows and must be
       met outside them. The 55% bound set ifg_buf_4 at 7 sites, because at 6 its rings and
       shortest strips reach about 56.5%. At 7 it is the densest cell, at 51.36%.
     - ``lef`` in ``signoff run`` and ``tests/test_abstract.py``::``test_cell_class`` for the
       classes. The density measurement (``python -m ifguard.density``) runs in ``make test`` and
       fails on a cell over 55% Activ (``tests/test_density.py``::``test_activ_limit``).
       ``tests/test_density_deck.py``::``test_densest_cell_keeps_activ_maxima`` runs the kit's
       density deck on a block of ifg_buf_4, and ``make reports`` writes ``reports/density.md``.
       A block of ifg_fill_1 alone breaks AFil.g2 and AFil.g, which
       ``test_fill_block_keeps_activ_minimum`` keeps as an expected failure
       (``density:fill_block_activ_min``).

Found while characterising
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Sign-off's arcs check compares a cell's rise plus fall energy with ngspice within a factor
       of 1.35, at an input slew of 18.6 ps and a load of 1 fF. There the load's CV2 (1.44 fJ) is
       about a fifth of ifg_inv_2's 6.4 fJ, so an energy table that kept the load's CV2, or
       subtracted it on the falling edge, would still pass.
     - medium
     - The characteriser's energy code is held to a hand calculation of its own.
     - ``tests/test_characterise.py``. In ``test_energy_and_capacitance_by_hand`` synthetic edges
       draw supply charge only into the load and must give an energy under 1% of the load's CV2
       on both edges. In ``test_energy_counts_charge_beyond_the_load`` 2 fF more is drawn and must
       give 2 fF times VDD squared within 1%.

Review of the DICE storage change
---------------------------------

A reading of the plan's DICE storage, with small ngspice runs of a DICE loop at tt and 27 C on
schematic netlists, gave the findings below. They are kept here in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A latch whose writes were split into two groups of two neighbouring nodes, each group on
       its own local clock, lost its bit when one group's clock was struck open with D opposite.
       Holding X0 and X1 at the new data for 20 to 300 ps turned 0101 into 1010. Opening only
       the NMOS or only the PMOS half of the writes did the same.
     - high
     - No node outside a latch's loop reaches the write of more than one of its storage nodes.
       Each storage node of ifg_dice_dff_1 has its own clocked inverter, a local inverter of CLK
       that no other node of its latch uses, and its own data (D itself, or an inverter of D of
       its own). Each local clock serves one master node and the slave node that it feeds.
     - ``make seu-schematic``, which CI does not run, strikes every local clock, data and stack
       node of the schematic at 20, 100 and 1000 fC in both clock phases and across CLK rising,
       with D opposite (*ifg_dice_dff_1, the DICE flip-flop*, section Strikes). The bench
       ``seu_dice_dff_1`` of ``signoff run`` strikes the same nodes of the extracted cell at 20
       and 1000 fC at 27 C in the same three kinds of run, and ``dff_single_node_flips`` allows
       no flip.
   * - D2
     - With D equal to the held value, a strike on one shared D buffer held two master nodes
       wrong across CLK rising, and the master closed on the wrong bit. A study that strikes data
       nodes only while the latch holds would have called them immune.
     - medium
     - Each master node has its own data path, and every node outside the loops is struck
       across CLK rising as well as while holding.
     - The ``edge`` runs of ``make seu-schematic``, which start the strike 50 ps before CLK rises
       and require the new bit to be taken. The bench ``seu_dice_dff_1`` makes the same runs on
       every node outside the loops of the extracted cell at 27 C, counted in
       ``dff_single_node_flips``.
   * - D3
     - The full strike grid (every node, 8 charges, both values, four CLK times, three
       temperatures) came to 14 to 24 minutes of ngspice on 2 cores for ifg_dice_dff_1 alone.
     - high
     - CI runs storage nodes on the 8-point grid at three temperatures, other nodes at 20 and
       1000 fC at 27 C, and CLK falling at 100 and 300 ps. ``make seu-corners`` and
       ``make seu-150`` run the rest.
     - The bench ``seu_dice_dff_1`` in ``signoff run`` runs exactly that cut on the extracted
       cell (``reports/seu.md``, with its series and strike counts), and
       ``tests/test_upset.py``::``test_charges_span_the_range_evenly_in_log`` holds the 8-point
       grid. ``make seu-corners`` and ``make seu-150`` run the full grid outside CI. One series
       of that grid has no result (``seu:grid_undecided``).
   * - D4
     - The kit reference checked storage-node runs only, so a bench with D left at the captured
       value, or with CLK falling after the strike window, would pass every DICE node unflipped.
     - medium
     - The kit's flip-flop must flip in each kind of run, a storage node holding, an enable
       node with D opposite and a master node with CLK falling 100 ps or later.
     - The row ``dff_kit_reference_misses`` of the bench ``seu_dice_dff_1``: sg13g2_dlhq_1 and
       sg13g2_dfrbpq_1, extracted, must flip on every storage node with both stored values, on
       GATE_B with D opposite and on each master node with CLK falling 100 and 300 ps. The
       ``seu_sense_swapped`` fault must fail that row.
   * - D5
     - Bisection to 2% can stop on the flipping end of its bracket, and a window that ends 1 ns
       after the strike delivers 99.25% of Q, so a correct source could read 2.7% high against
       C times VDD/2.
     - low
     - The capacitor check bisects to 0.2% and runs at least 7 tf past the strike.
     - ``tests/test_upset.py``::``test_strike_source_moves_a_bare_capacitor_by_half_the_supply``:
       on 10 fF with no restoring drive, the bisection to 0.2% with the run 7 tf past the strike
       finds 6.0117 fC against C times VDD/2 = 6.0000 fC, and the test allows 2%.
       ``tests/test_seu.py``::``test_source_integral_in_ngspice`` holds the source's integral to
       Q within 0.5% in ngspice, and ``test_pulse_carries_q_by_hand`` holds the 99.25% to its
       closed form.

Cases of the second review
--------------------------

These cases came from a second reading of the plan and the specification. Each concerned a part
that was not built when it was found. The rule that each asks for is covered as named beside it,
and where its part is still not built, the rule stands in the pending row named there.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Rule for the part, and what covers it or its pending row
   * - S1
     - A strike on a local clock or reset node can open a latch's access devices and write a wrong
       bit, while the bench strikes storage nodes only.
     - The strike bench strikes every internal node with D opposite to the stored bit, and the
       flip-flops split their local clock and reset nodes. ifg_dice_dff_1 has one inverter of CLK
       for each master node, shared with the slave node that the master node feeds, and
       ``make seu-schematic`` struck each of them on the schematic (*ifg_dice_dff_1, the DICE
       flip-flop*, section Strikes). The bench ``seu_dice_dff_1`` strikes every internal node of
       the extracted cell with D opposite at 27 C (``dff_single_node_flips``). ifg_dice_dffr_1
       and its reset nodes are not built yet (``seu:inner_nodes``).
   * - S2
     - HR.dice.a measures same-type drains only, yet an N drain and a P drain of neighbouring DICE
       nodes struck together can flip the latch.
     - HR.dice.b measures the N drain of Xi to the P drain of X(i-1) at 2.50 um or more. The
       hardening deck measures it on the drawn cell in ``make hardening`` (ifg_dice_dff_1: 5.540
       um at least, ``reports/hardening.md``), and ``tests/test_hardening.py``::``test_dice_spacing``
       holds its cases at 2.495 and 2.505 um with the P drain on either side. The generator's own
       check fails at 2.495 um too (``tests/test_dice.py``::``test_np_pair_spacing_limit``).
   * - S3
     - A master strike just before CLK falls can be captured by a transparent slave, and the bench
       holds the clock still.
     - Each slave node is driven from its own master node, and the study strikes with CLK falling
       during recovery. ifg_dice_dff_1 writes Si from M(-i mod 4). The bench ``seu_dice_dff_1``
       strikes every master node of the extracted cell at 27 C with CLK falling 100 and 300 ps
       after the strike starts, counted in ``dff_single_node_flips``, and ``make seu-corners``
       adds 0 and 600 ps outside CI.
   * - S4
     - A bench that cannot flip anything, through a swapped sense or a wrong clock level, passes
       every upset row.
     - The kit's latch and flip-flop must flip on every storage node within the range, or the
       study fails: the row ``dff_kit_reference_misses`` and the ``seu_sense_swapped`` fault.
       ``tests/test_upset.py``::``test_unhardened_flip_flop_flips_in_each_value_and_clock_phase``
       requires an unhardened flip-flop to flip at 100 fC or less on a master and a slave node
       with both stored values.
   * - S5
     - ifg_dice_dffr_1 gets no recovery, removal or reset pulse width, so its reset paths go
       unchecked in timing analysis.
     - The characteriser writes recovery, removal and minimum reset-low width to Liberty and to
       the Verilog timing checks. ifg_dice_dffr_1 is not built yet, and no test covers it
       (``characterise:dffr_reset_timing``).

Third review: the first landings
--------------------------------

The landings of the tap repair, the characteriser and the flip-flop circuit were measured from a
fresh clone, and the changed plan was read against the requirements. These findings changed the
plan and are kept here in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Sign-off refused the figures of the tap bench, because its command never read the cell's
       extracted netlist. The hardening rows and the capacitor row would have met the same answer.
     - high
     - The hardening deck and the tap check are gates of ``make test`` of their own, their values
       locked in ``rules/hardening.json`` and ``rules/tightened.json``, their faults ``[[fault]]``
       entries with a command. The capacitor check is a pytest test.
     - ``lock`` in ``signoff run``, which compares the three locked files
       (``signoff/ifguard.limits.toml``, ``rules/hardening.json`` and ``rules/tightened.json``)
       with the shared copies. ``make taps`` in ``make test`` and the ``psd_ring`` fault.
       ``make hardening`` in ``make test`` and the ``open_ring`` and ``dff_same_bit_spacing``
       faults. The capacitor check is
       ``tests/test_upset.py``::``test_strike_source_moves_a_bare_capacitor_by_half_the_supply``.
   * - L2
     - The one-row flip-flop cannot be routed on Metal1 and Metal2. At least 10 nets cross its
       middle against 6 Metal1 tracks along the whole row.
     - high
     - The storage nets run on Metal3 trunks with assigned tracks.
     - ``ifguard/trunks.py`` plans every net of the cell on Metal3 trunks, Metal2 columns and Metal1
       jogs along the contact rows and six partial tracks, and ``make`` draws it. Sign-off's
       ``drc``, ``lvs``, ``abutment`` and ``lef`` check the cell, the kit's ``run_drc.py`` runs on
       it in ``make hardening`` and in ``tests/test_row_ends.py``::``test_abutted_rows_pass_the_kit_drc``
       (row ``dff_beside_every_cell``), and its ``run_lvs.py`` in ``make taps``. The ``routed``
       check runs the kit's DRC on the block's 16 flip-flops, whose power grid lands via stacks on
       the rails. The plan keeps Metal2 0.355 um from each rail centre (``RAIL_KEEP``,
       ``tests/test_trunks.py``::``test_check_keeps_metal2_out_of_the_rail_band`` and
       ``test_model_keeps_via2_off_the_tracks_in_both_rail_bands``). The LEF pins of CLK and D are
       their Metal2 pin columns, the rest of each net being OBS
       (``tests/test_abstract.py``::``test_dff_pins_are_their_metal2_columns``).
   * - L3
     - Q from one slave node was wrong for 0.84 to 1.18 ns after a 1000 fC strike on S1 while the
       cell held its bit.
     - high
     - Q is driven by a C-element of S1 and S3 with no inner node.
     - ``make seu-schematic`` and ``make seu-stages`` on the schematic, which CI does not run
       (*ifg_dice_dff_1, the DICE flip-flop*, sections Strikes and Output stages compared): no
       storage-node strike leaves Q wrong, at tt 27 C and ss 125 C with 1 fF on Q. The row
       ``dff_q_glitch_storage`` of the bench ``seu_dice_dff_1`` holds it at 0 ps on the extracted
       cell at -40, 27 and 125 C.
   * - L4
     - Abutted rings are one tap device to the kit's LVS, so a block schematic of cell instances
       does not match there.
     - medium
     - None in the cells. The user guide tells you to write one merged tap device per band.
     - *ifguard user guide*, section LVS of a block with the kit's deck. No test runs the kit's
       LVS on a block. The ``routed`` check's LVS is sign-off's own, which takes taps as wires.
   * - L5
     - ngspice on the kit's own extracted inverter and buffer is 8.5 to 14.8% faster than the
       kit's Liberty, so a ratio against the kit's tables flatters the project.
     - medium
     - Datasheets compare both cells on one bench, with the kit's tables as a second column.
     - The datasheets (``make datasheets``, ``doc/datasheets/CELL.rst`` and ``CELL_delay.svg``)
       set each figure beside the kit cell run through ifguard's own characterisation bench and
       beside the kit's Liberty, and take the ratio against the kit bench
       (``tests/test_datasheet.py``::``test_ratio_is_taken_against_the_kit_bench``).
       ``tests/test_datasheet_bench.py`` holds a kit-bench figure to a plain ngspice deck
       within 1%, and ``tests/test_fo4.py`` holds FO4 and the Liberty interpolation to OpenSTA.
       ``reports/characterisation.md`` still sets the cells beside the kit's Liberty alone, and
       no test or pending row covers that report.
   * - R3.1
     - The generator checks both DICE spacings before it draws, so a patch that moves a pair
       stops the build, which sign-off counts as a crash. HR.dice.b cannot be reached by moving
       drains, because N and P drains are at least 3.30 um apart.
     - high
     - The HR.dice.a patch also drops the generator's check in its copy. HR.dice.b is covered by
       the deck's own cases at 2.495 and 2.505 um.
     - The ``dff_same_bit_spacing`` fault in sign-off: an N+ Activ strip joins M2's N drain to a
       finger 2.495 um from M0's, with the generator's check dropped, and ``make hardening`` fails
       on HR.dice.a. Six placements that put groups 0 and 2 side by side were tried, and the
       wiring model found no plan for any of them, so the strip stands in for a moved drain
       (``reports/hardening.md``). HR.dice.b: the deck's cases at 2.495 and 2.505 um in
       ``tests/test_hardening.py``::``test_dice_spacing``.
   * - R3.2
     - With trunks on Metal3, a P drain joins its label only through Via2 and Metal3.
     - high
     - The deck connects through Via2 and Metal3 and fails on a label whose net lacks an N or a
       P drain.
     - ``make hardening`` finds an N and a P drain on the net of each of the eight labels of
       ifg_dice_dff_1, and ``tests/test_hardening.py``::``test_label_without_a_p_drain_fails``
       fails a label whose net has no P drain.
   * - R3.3
     - Terminals of different storage nets lie 0.34 um apart, under Metal2's 0.41 um pitch.
     - high
     - Drop columns on the 0.48 um Metal2 grid, reached by Metal1 jogs, after a demand table.
     - The plan's own check before drawing (M1.b, M2.b, M3.b, notches, enclosures, M1.d, M2.d,
       M3.d), its case of two drops 0.405 um apart in
       ``tests/test_trunks.py``::``test_check_holds_drops_to_m2_space``, and sign-off's drc.
   * - R3.4
     - A C-element with an inner node and an inverter left Q wrong for 0.88 to 1.35 ns after a
       strike on the inner node.
     - medium
     - The C-element of S1 and S3 drives Q itself.
     - ``make seu-stages``, which CI does not run: its slower clock to Q is 1.25 times the
       inverter's at tt and ss, its rising edge up to 1.45 times. Strikes on its own inner nodes
       QPA and QPB at 1000 fC still leave Q wrong for 460 ps (*ifg_dice_dff_1, the DICE
       flip-flop*, sections Output stage and Output stages compared).
   * - R3.5
     - With the strike sense swapped, only the kit reference trips, and it had no row.
     - medium
     - The locked row ``dff_kit_reference_misses`` on a figure that the bench prints.
     - The ``seu_sense_swapped`` fault in ``signoff run`` fails ``spec:dff_kit_reference_misses``.
   * - R3.6
     - One straight Metal3 trunk per storage net cannot be assigned, because N and P heads of
       same-bit partners share an x twice with the rows swapped.
     - high
     - Trunks may dogleg through a Metal2 column, heads may move apart, and the assignment is
       solved exactly with a proof of infeasibility when it fails.
     - ``tests/test_trunks.py``::``test_crossing_nets_take_a_dogleg`` routes a crossing pair with
       a dogleg, and ``test_cycle_with_no_column_for_a_dogleg_fails_naming_its_nets`` fails the
       same pair with no column for one, naming both nets. The plan of the drawn cell has 10
       doglegs.

Fourth review: wave 1 measured, and the wave 2 plan
---------------------------------------------------

Wave 1 was measured from a fresh clone and read against the wave 2 plan (tie and fill cells, the
DICE latch and the reset flip-flop, and their cost in CI). These findings changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4.1
     - On one bench with sg13g2_dfrbpq_1 (typ, the datasheet's point) ifg_dice_dff_1 loads CLK
       with 38.0 fF against 3.3 fF and D with 20.7 fF against 2.1 fF, and the latch and the reset
       flip-flop would inherit that sizing.
     - high
     - One sizing of the DICE family, chosen on the extracted flip-flop before the new cells are
       drawn, with CLK at most 15 fF and D at most 8 fF as the goal.
     - The sizing study of ``doc/dice_sizing.rst`` (table "Figures of each point", from
       ``python -m ifguard.sizing``) swept six sizings on the schematic with the drawn wiring and
       confirmed today's on the extracted cell. The drawn wiring alone puts 20.5 fF on CLK and
       11.6 fF on D, the smallest sizing reached 32.0 fF and 17.3 fF with slower clock to Q and
       setup, and today's sizing was kept. Open as ``aim:dice_input_load`` and ``aim:dff_timing``.
   * - M4.2
     - At 1000 fC on a master node from 200 ps before to 50 ps after CLK rising, with D opposite,
       Q arrived 0.62 to 1.44 ns after the edge against 175 and 224 ps unstruck, and the study
       reports no such figure.
     - medium
     - The study reports the longest Q delay after a strike across CLK rising at typ and slow, and
       the user guide states it.
     - The edge window: the sign-off bench strikes each master node with D opposite 50 ps before
       CLK rises and prints the longest clock to Q (``dff_edge_window``, reported, no limit), and
       ``reports/seu.md`` gives it from sign-off and from the grid at typ and slow. The user guide
       states it. Strikes at other times around the edge are not run.
       ``tests/test_upset.py``::``test_edge_window_is_the_longest_clock_to_q_after_a_master_strike``.
   * - W4.1
     - Wave 1 plus about 310 s, 700 s and 900 s of solve, characterisation and bench for each new
       DICE cell gives about 6860 s of CI on 2 cores, over the 55 minute budget.
     - high
     - Committed wiring plans confirmed from their hint, datasheets that quote the upset and FO4
       reports, and cheaper simulation held to the slower settings' figures: strike runs that
       start from the reference's node voltages at a 5 ps step, strikes only in the senses that a
       node's diffusions allow, and setup, hold and pulse width bisections that start from the
       committed Liberty's value.
     - ``tests/test_settings.py`` holds one setup bisection and two strike series to the slower
       settings, and ``reports/ci-time.md`` gives the measured stage times and the wave 2
       projection. The projection is over the budget in characterisation and in the whole, and
       both stay open (``aim:wave2_characterise_time`` and ``aim:wave2_ci_time``).
   * - W4.2
     - A shared-enable patch of the latch or a shared-reset patch of the reset flip-flop makes
       the committed wiring plan stale, so its fault copy must solve, draw, extract and strike
       again, and a placement that does not route crashes the build.
     - medium
     - Both are pytest cases on the schematic that apply the patch to a copy, strike the shared
       node (the cell must flip) and run the description's check (it must refuse the shared
       node).
     - Open: ifg_dice_lat_1 and ifg_dice_dffr_1 are not built (``case:lat_shared_enable`` and
       ``case:dffr_shared_reset``).
   * - W4.3
     - Struck in the plan's sense, a tie's gate node with only n+ diffusion was pulled up to
       9.83 V at 1000 fC, so the tie bench could not tell a driven output from an undriven one.
     - medium
     - Every strike follows the senses that the node's diffusions allow, for the DICE cells too,
       and the tie is a four-device chain with no second output device.
     - ``tests/test_seu.py``::``test_strike_senses_follow_the_diffusions`` (an NMOS stack node
       is only pulled down, a PMOS one only up, an output both ways) and
       ``tests/test_upset.py``::``test_sweep_leaves_out_the_strikes_that_the_diffusions_cannot_collect``.
       The tie benches ``seu_tiehi`` and ``seu_tielo`` in sign-off, and ``tests/test_tiestrike.py``
       (senses read from n+, p+ and mixed nodes, the excursion against a plain deck, 0 and 1 ps
       past VDD/2, a missing node, an undriven output).

Found by a draw of single-edit faults
-------------------------------------

A draw of single-edit faults in the generators (seed 20261224) found one that only a stale view caught.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5.1
     - The Metal1 labels of M3 and S1 swapped in the flip-flop's generator. ``make test`` failed
       only at sign-off's ``rebuilt``, because the committed Tcl was not regenerated, and the
       hardening deck, both LVS runs and the strike bench passed. After ``make views`` nothing
       would have failed, while HR.dice.a measured M1 against S1 and S3 against M3 and left the
       real same-bit pairs unmeasured.
     - high
     - ``make taps`` reads, for every storage label of every DICE cell, the layout net that the
       label names in the kit's ``.lvsdb`` and the schematic net that the cross-reference pairs it
       with, and fails where the names differ, where the net has no pair or no net carries the
       label, where a label is given twice or not at all, and, before any label is read, where the
       kit's LVS did not match.
     - The fault ``dff_label_swap`` (``tests/faults/dff_label_swap.patch``), caught by ``make
       taps`` in sign-off's ``faults`` check. ``tests/test_taps.py`` runs the kit's LVS on the
       flip-flop with its labels swapped, with a label given twice, with a label on a piece of
       Metal1 of its own, and against a schematic that does not match, and reads a label on a net
       that the cross-reference does not pair and a garbled ``.lvsdb``.
