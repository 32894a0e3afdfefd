Verilog models and datasheets
=============================

The Verilog model, the datasheet of each cell and the library's summary page are written from the characterised Liberty, so that every delay and energy in them can be traced to a table entry. Three commands write them::

   whorl verilog --lib build/views/whorlgen__tt_025C_1v80.lib --stick cells/xor2_1/xor2_1.stick \
                 --out build/views/xor2_1/xor2_1.v
   whorl datasheet --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl \
                   --lef build/views/xor2_1/xor2_1.lef --topology cells/xor2_1/xor2_1.topology.rst \
                   --lib-tt build/views/whorlgen__tt_025C_1v80.lib --lib-ss build/views/whorlgen__ss_100C_1v60.lib \
                   --kit-lib $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib \
                   --kit-lef $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef \
                   --compare-tt build/compare/tt_025C_1v80/xor2_1.cmp \
                   --compare-ss build/compare/ss_100C_1v60/xor2_1.cmp \
                   --out build/views/xor2_1/xor2_1.rst
   whorl library --stick ... --cdl ... --lef ... --compare-tt ... --compare-ss ... (once for each cell) \
                 --lib-tt ... --lib-ss ... --kit-lib ... --kit-lef ... --out build/views/library.rst

The ``.cmp`` files are the results of ``whorl compare``, which simulates each cell beside its nearest kit cell in one deck (see the section Comparison with the kit's cells of the chapter on characterisation). The first line of every file names the command that wrote it, with the kit's and the flow's folders given as ``$PDK_ROOT`` and ``$FLOW_HOME``. A failed run, whether an input is missing or garbled or an option is missing, leaves an earlier output as it was and writes no part of a new one.

Every Liberty file is read at the corner it is used for. Its nominal voltage and temperature, and its default operating conditions where it gives them, must be those of that corner: tt_025C_1v80 for ``--lib-tt``, ``--kit-lib`` and the Verilog model's ``--lib``, and ss_100C_1v60 for ``--lib-ss``. A file of another corner, two files given in swapped order or one file given twice stops the command with the file and both corners named.

Stated entry
------------

Delays are read at one table point of each cell, the entry nearest an input slew of 0.1 ns and a load of four times the cell's largest input capacitance at tt. The nearest point is found on each axis on its own. Of two points at the same distance the lower is taken. All delay tables of a cell's output must share one grid, or no single entry can be stated and the command fails. At ss the same target is used, with the capacitance still taken from tt, so that both corners are read at nearly the same load.

The case library of the tests shows both directions of rounding. Its slews are 0.03, 0.13 and 0.4 ns, so the entry is 0.13 ns (0.03 ns above the target). Its loads are 4, 16 and 50 fF against a target of 4 x 4.6 fF = 18.4 fF, so the entry is 16 fF (2.4 fF below).

Verilog model
-------------

The module is named as the cell. Its ports are the inputs in the kit's order and then the output. The supplies are ports only when ``USE_POWER_PINS`` is defined, as in the kit's own models, and are otherwise declared as ``supply1`` (VPWR, VPB) and ``supply0`` (VGND, VNB). signoff's logic check compiles the model without the define.

.. list-table::
   :header-rows: 1

   * - part
     - form
   * - function
     - the stick file's function, fully parenthesised, on a continuous assignment that drives the output through a ``buf``
   * - conditional path
     - ``if (!B) (A +=> X) = (rise, fall);`` for each timing group with a ``when``, with ``+`` for positive_unate and ``-`` for negative_unate
   * - unconditional path
     - ``(A +=> X) = (rise, fall);`` where an input has one timing group and no ``when``
   * - several groups without ``when``
     - one non-unate path ``(A => X)`` with the slower rise and the slower fall
   * - timescale
     - ``1ns / 1ps``

Liberty's function is compared with the stick file's over every input state, and the command fails when they differ. Liberty's ``when`` conditions are translated with Liberty's own precedence (inversion, then XOR, then AND, then OR) and written with parentheses, because Verilog binds AND before XOR.

The characterised library holds, for each input and sense, one timing group for every sensitising side state and one group without ``when`` that holds the slowest of them. A cell of three or four inputs has a condition over two or three pins, and each input of xor3_1 and eq2_1 gets four conditional paths, for example ``if ((!A1 & B0) & !B1) (A0 +=> EQ) = (...);``. An edge that leaves the output held has no path, so the model holds EQ where eq2_1 holds it. Where conditional groups exist, only they are written, because the groups without ``when`` repeat their worst values. The delays are the tables' values at the stated entry, written without rounding. A simulator rounds them to the 1 ps precision of the timescale. Two comment lines after the first name the Liberty file, the entry with its index positions and the target.

signoff's liberty check requires only that each specify delay lies within its arc's tables. The unit tests read the written model back and require each path's rise and fall to equal the stated entry of the timing group with the same input and condition. A ctest case simulates the model of the case library with specify delays on (``iverilog -gspecify``) and checks each path's delay to 1 ps. The cases views.verilog.compile.CELL and views.verilog.delays.CELL do the same for models of xor3_1 and eq2_1 written from their case libraries (see Tests of three and four inputs). Nine edges of xor3_1 and eight of eq2_1 take every input in several side states of both senses, each checked to 1 ps, and two edges of A0 with A1 low and B1 high must leave EQ unchanged for 1 ns. Both models also compile with ``USE_POWER_PINS``.

Datasheet
---------

The datasheet gives the cell's function, its topology from the stick file and its transistor count by model from the CDL. A Topology section follows this first paragraph and holds the fragment given by ``--topology`` (``cells/CELL/CELL.topology.rst``), word for word and from its first line on, in reStructuredText. The fragment is written with the cell and gives the topologies that were counted for it in stick form and the choice between them. A fragment that does not exist, or that holds only blanks, stops the command with status 2, and the Sources table names the fragment beside the stick file. The width in sites is read from the cell's LEF and set beside the nearest kit cell, whose width is read from the platform's merged LEF. Where the whorlgen architecture (section Cells) gives the smallest kit netlist of the function (eq2_1 19 sites, par4_1 21, cmpgt_1 10), that width is a third row.

.. list-table::
   :header-rows: 1

   * - cell
     - nearest kit cell
     - kit netlist, sites
   * - xor2_1
     - sky130_fd_sc_hs__xor2_1
     -
   * - xnor2_1
     - sky130_fd_sc_hs__xnor2_1
     -
   * - xor3_1
     - sky130_fd_sc_hs__xor3_1
     -
   * - eq2_1
     - sky130_fd_sc_hs__xnor3_1
     - 19
   * - xor2_2
     - sky130_fd_sc_hs__xor2_2
     -
   * - xnor2_2
     - sky130_fd_sc_hs__xnor2_2
     -
   * - xnor3_1
     - sky130_fd_sc_hs__xnor3_1
     -
   * - par4_1
     - sky130_fd_sc_hs__xor3_1
     - 21
   * - cmpgt_1
     - sky130_fd_sc_hs__maj3_1
     - 10

Delays, transitions and energies are given at tt and ss at the stated entry of each corner. A delay or transition is that of the slowest side state of its arc, as the groups without ``when`` hold it. The energy of an arc is the internal energy of an output rise plus an output fall in one side state, the largest over the states. Characterisers split the load's charge between the two edges in different ways, while the sum holds only the cell's own energy, so only the sum is compared.

The kit's Liberty is not taken as the yardstick on its own. Each figure is given four times: our Liberty's, our cell's and the kit cell's from the deck of ``whorl compare`` at the same entry, and the kit's Liberty's, interpolated bilinearly in the kit's tt tables at the same slew and load. A fifth column holds the ratio of our simulated figure to the kit's simulated figure, so that both sides of the ratio come from one deck and one model set. The platform holds the kit's Liberty only at tt_025C_1v80 and tt_100C_1v80, so the kit's Liberty column is given at tt only, and the ss tables set our cell beside the simulated kit cell alone. A kit Liberty that does not exist stops the command with status 2, so no page is written with that column blank. The page names the model set and both decks, and the Sources table names each ``.cmp`` file with the ``whorl compare`` command in its first line.

.. list-table::
   :header-rows: 1

   * - table, at each corner
     - columns
   * - Delay, Transition
     - arc, output edge, Liberty, simulated, kit simulated, kit Liberty (tt only), ratio, in ps
   * - Energy of a rise and a fall
     - arc, Liberty, simulated, kit simulated, kit Liberty (tt only), ratio, in fJ
   * - Leakage (one table, a row for each corner)
     - the same five figures, in nW, as the mean over the input states

Where the kit's cell has the same pins and function, each arc is set beside the kit's, and so is each input's capacitance. Where it has not (eq2_1, par4_1 and cmpgt_1), each cell's own arcs are given with their Liberty and simulated figures, and a table of the slowest delay, the slowest transition and the largest energy over all arcs of each cell sets the cells beside each other, with no kit capacitance. Pin capacitances complete the page. A Sources table names for each group of figures the file it was read from and the command in that file's first line.

Each comparison must fit the page it is read for, or the command stops with status 2 and the file: the file given as ``--compare-tt`` must be at tt_025C_1v80 and the one given as ``--compare-ss`` at ss_100C_1v60, its cell must be the datasheet's with the stick file's function and inputs, its kit cell the nearest kit cell of the table above, its slew and load the stated entry of its corner, its kit cell's function and inputs those of the kit's Liberty, and its ``compared`` line arc by arc exactly where the kit's Liberty gives the kit cell our pins and function.

Tests of three and four inputs
------------------------------

xor3_1 and eq2_1 are tested before their layouts exist, with case libraries characterised from their schematics (``tests/cases/views/whorlgen_wide__tt_025C_1v80.lib`` and its ss twin, written by ``whorl liberty`` from runs of ``whorl char`` on 3 slews by 3 loads, whose commands the files' first lines and the grids name), with test abstracts at the kit cell's width, and with comparisons written by ``whorl compare`` at the case libraries' entries (``tests/cases/views/CELL_wide__CORNER.cmp``, and ``xor2_1_case__CORNER.cmp`` for the case library of xor2_1, each naming its command in its first line). These simulate the schematic netlists beside stand-ins of the kit's cells under ``tests/cases/compare``: our schematic under the kit cell's name for xor2_1 and xor3_1, and xor3_1's schematic with an inverter after it for sky130_fd_sc_hs__xnor3_1. No part of a kit cell is committed. The grid spans the slews and loads of the chain benches, so the same libraries serve ``whorl stagebound``.

.. list-table::
   :header-rows: 1

   * - case
     - requires
   * - Datasheet.ThreeInputCellBesideTheKitsArcByArc
     - xor3_1 beside sky130_fd_sc_hs__xor3_1: every arc and edge with the kit's delay, and each input's capacitance with the kit's, read from the tables apart from the datasheet's code
   * - Datasheet.FourInputCellBesideAKitCellOfOtherPins
     - eq2_1 beside sky130_fd_sc_hs__xnor3_1: the slowest delay, the slowest transition and the largest energy over all arcs of each cell, no kit capacitance, and the smallest kit netlist of 19 sites
   * - Datasheet.TopologyAfterTheFirstParagraph
     - the fragment's text, its first line included, between the first paragraph and the Ports section, and a fragment of blanks refused
   * - views.datasheet.xor3_1, views.datasheet.eq2_1
     - both pages written by the command, with exit status 0
   * - views.datasheet.no_topology
     - exit status 2 and the message for a fragment that does not exist
   * - Datasheet.ComparisonOfTheEntryCornerAndKitCell, Datasheet.KitFunctionMustBeTheKitLibertys
     - a comparison at another load, of another kit cell, at the other corner, of another cell, given twice or missing is refused, and so is a kit function that the kit's Liberty does not state
   * - views.datasheet.no_kit_lib, views.library.no_kit_lib
     - exit status 2 and the message for a kit Liberty that does not exist
   * - views.datasheet.no_compare, views.datasheet.compare_swapped, views.datasheet.garbled_compare
     - exit status 2 and the message for a comparison that does not exist, the ss comparison given as the tt one, and a garbled value with its line

Library page
------------

``whorl library`` writes one row for each cell: function, topology (the stick file's word, static or transmission-gate, since the fragments stand on the datasheets alone), transistor count, sites beside the nearest kit cell's, the slowest delay at tt beside the kit's, the slowest delay at ss, and the largest energy at tt beside the kit's, all at the datasheet's entry.

A second table, Beside the kit's cells by simulation, gives for each cell its sites and the kit cell's, and the ratios of our figure to the kit cell's from the deck of ``whorl compare`` at tt and ss: delay, energy and leakage. Where the kit's cell has the same pins and function, the delay ratio is the largest over the arcs and output edges and the energy ratio the largest over the arcs, so each is the one least in our favour. Where it has not, they are the ratios of the slowest delay and of the largest energy of each cell. The leakage ratio is that of the means over every input state. Each ``.cmp`` file is matched to its cell by the cell it names, and a cell without one at either corner, two files of one cell at a corner, or a file of no cell given stops the command with status 2. The unit test Datasheet.LibraryPageHoldsEveryCell requires the largest ratio with the larger on either input, and Datasheet.LibraryComparisonsMatchTheirCells refuses a comparison of a cell that is not given and a cell without its comparison.

Liberty reader
--------------

The reader takes the whole Liberty syntax of groups, simple and complex attributes, comments and line continuations, and keeps cells, area, footprint, leakage states, pg_pins and pins with direction, function, capacitance, timing groups (related_pin, timing_sense, timing_type, when and the four delay and transition tables) and internal_power groups. Tables take their indices from their template unless they give their own, and the scalar template is known. Units are converted to ns, pF, nW and pJ, the energy unit being the capacitance unit times the voltage unit squared. A table whose first variable is the load is stored slew by load like every other.

The reader fails, naming the file and line, on

- a file that ends inside a group, a string, a comment or an argument list,
- a token where a name, ``:``, ``(``, ``,``, ``;`` or ``{`` must stand,
- a number that does not parse, an index that does not rise, or a table whose values do not fill its indices,
- a table whose template is not defined, a variable other than input slew and output load, or a unit that is not known,
- a file that does not hold exactly one library group.

The commands also fail, with exit status 2, on a missing option or input file (a comparison and the kit's Liberty among them), a cell that the Liberty or the LEF does not hold, a width that is not a whole number of 0.48 um sites, a CDL subcircuit without transistors or ``.ENDS``, an arc without cell_rise or cell_fall, and a table point outside the kit's tables.
