Proof block
===========

The proof block is a structural netlist over the four drawn cells, placed and
routed by OpenROAD-flow-scripts on the sky130hs platform. It is the routed
block of the sign-off's routed check, which judges its DRC and its
transistor-level LVS, so it holds our cells, the kit's tap cell and the kit's
fill cells and nothing else. The netlist ``block/proof/proof.v`` is written by
``block/proof/proof_netlist.py``, whose command is given in the netlist's
first line.

The figures below come from ``rm -rf build/block && taskset -c 0,1 make block``
at commit 1fa58a2.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances of our cells
     - 242 (xor3_1 150, xor2_1 70, eq2_1 15, xnor2_1 7)
   * - kit cells
     - 62 sky130_fd_sc_hs__tapvpwrvgnd_1, 307 fill cells (fill_1 97, fill_2
       100, fill_4 53, fill_8 57)
   * - die
     - 82.505 um x 82.505 um
   * - core
     - 77.76 um x 76.59 um, 5955.6 um\ :sup:`2`, 23 rows of 162 sites
   * - utilisation
     - 72.4 % (our cells, 4314.1 um\ :sup:`2`), 74 % with the taps
   * - wire length
     - 7109 um (met1 2507, met2 3740, met3 816, met4 45)
   * - vias
     - 1837
   * - detailed route
     - 4 iterations, with 15, 4, 3 and 0 violations
   * - wall time on 2 cores
     - 2 min 16 s

Function
--------

The block holds the check-bit and syndrome trees of a (39,32) SEC-DED code
for two lanes and a 16-bit equality comparator. The write lanes compute the
seven check bits of a 32-bit data word, and the read lanes compute the
seven-bit syndrome of a 39-bit received word. Every input and output is a
port of the block, and no net is tied to a constant.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``d0``, ``d1``
     - input
     - 32
     - data words of the write lanes
   * - ``c0``, ``c1``
     - output
     - 7
     - check bits of ``d0`` and ``d1``
   * - ``r0``, ``r1``
     - input
     - 39
     - received words of the read lanes: bits 31 to 0 data, bits 38 to 32
       check bits
   * - ``s0``, ``s1``
     - output
     - 7
     - syndromes of ``r0`` and ``r1``
   * - ``a``, ``b``
     - input
     - 16
     - words of the comparator
   * - ``eq``
     - output
     - 1
     - asserted when ``a`` equals ``b``

The parity-check matrix H has seven rows and 39 columns. Check bit ``j``
(word bit 32 + ``j``) has the unit column of row ``j``. The 32 data columns are
the columns of weight 3, taken in lexicographic order of their three rows,
with the three columns of rows {0, 1, 2}, {0, 3, 4} and {1, 5, 6} left out.
This follows the construction of M. Y. Hsiao, "A Class of Optimal Minimum
Odd-weight-column SEC-DED Codes", IBM Journal of Research and Development
14(4), 1970: every column has odd weight, the matrix has the fewest ones, and
the rows are as equal as possible (rows 0 and 1 hold 13 data bits, rows 2 to 6
hold 14). Syndrome bit ``i`` is the XOR of the word bits whose column has a one
in row ``i``, and check bit ``i`` is the XOR of the data bits of row ``i``. A
codeword has a zero syndrome, a single-bit error gives the column of its bit
(odd weight), and a double error gives a nonzero syndrome of even weight.

.. list-table::
   :header-rows: 1

   * - row
     - mask over word bits 38 to 0
   * - 0
     - ``39'h0100001fff``
   * - 1
     - ``39'h02003fe00f``
   * - 2
     - ``39'h040fc1e0f0``
   * - 3
     - ``39'h0871ce2311``
   * - 4
     - ``39'h10b6724c22``
   * - 5
     - ``39'h20da949544``
   * - 6
     - ``39'h40ed291a88``

Each row is reduced level by level: groups of three go into xor3_1, a pair
left over goes into xor2_1, and a single signal passes to the next level. A
row of 13 inputs takes 7 cells, and a row of 14 or 15 inputs takes 8, so a
write lane holds 54 cells and a read lane 56.

The comparator compares the bit pairs of ``a`` and ``b`` in eight eq2_1 and
joins the eight partial results by a tree of conjunctions in three levels.
The cells have no AND, and a constant input is not allowed, so each
conjunction is an xnor2_1 and an eq2_1. eq2_1 gives (A0 == B0) & (A1 == B1).
With A0 and A1 on ``p``, B0 on ``q`` and B1 on xnor(``p``, ``q``), the output is
``p`` when ``p`` equals ``q`` (the xnor is then 1) and 0 otherwise, which is
``p & q``. The comparator holds 22 cells.

.. list-table::
   :header-rows: 1

   * - part
     - xor3_1
     - xor2_1
     - eq2_1
     - xnor2_1
     - instances
   * - write lanes (2)
     - 70
     - 38
     -
     -
     - 108
   * - read lanes (2)
     - 80
     - 32
     -
     -
     - 112
   * - comparator
     -
     -
     - 15
     - 7
     - 22
   * - block
     - 150
     - 70
     - 15
     - 7
     - 242

The testbench ``block/proof/proof_tb.v`` (ctest ``block.netlist.simulate``)
simulates the netlist in Icarus Verilog with the cells' Verilog models
(``cells/CELL/CELL.v``) against a behavioural model of the code, which
computes each syndrome bit from the row masks above, and of the comparator.
It first checks the matrix (distinct columns of weight 3 for data and 1 for
check bits, 13 or 14 data bits in each row). Then it compares 4608 vectors
drawn with the fixed seed ``32'h00390032``: 4000 random vectors, in which a
quarter of the comparator's words are equal and half differ in one bit;
eight codewords in each read lane made from the netlist's own check bits,
each with every single-bit error, and in lane 0 a double error on each bit;
every single-bit difference of the comparator's words; and all 256 patterns
of equal and unequal bit pairs, which drive every state of the conjunction
tree. The ctest
``block.netlist.committed`` runs the generator again and compares its output
with the committed netlist.

Flow
----

``make block`` runs the flow's ``finish`` target with ``DESIGN_CONFIG`` set
to ``block/proof/config.mk`` and ``WORK_HOME`` to ``build/block/proof``, and
``NUM_CORES`` set to what ``nproc`` gives. The final database and the flow's
GDS are ``6_final.odb`` and ``6_final.gds`` in
``build/block/proof/results/sky130hs/proof/base``. ``make block`` then runs
``block/proof/check_masters.py``, which lists the masters of the final
database and fails on any kit cell other than
sky130_fd_sc_hs__tapvpwrvgnd_1 and sky130_fd_sc_hs__fill_N, on any master
that is neither ours nor the kit's, and on any of our cells that is not
placed. ``make`` runs ``make block`` before the sign-off.

.. list-table::
   :header-rows: 1

   * - variable
     - value
     - purpose
   * - ``PLATFORM``
     - sky130hs
     - the kit's high-speed library, its taps, fill and power grid
   * - ``SYNTH_NETLIST_FILES``, ``VERILOG_FILES``
     - ``block/proof/proof.v``
     - the structural netlist, taken without synthesis
   * - ``SDC_FILE``
     - ``block/proof/proof.sdc``
     - a virtual clock of 10 ns, input and output delays of 0
   * - ``ADDITIONAL_LEFS``
     - ``cells/CELL/CELL.lef``
     - our committed LEF views
   * - ``ADDITIONAL_LIBS``
     - ``lib/whorlgen__tt_025C_1v80.lib``
     - our committed tt Liberty
   * - ``ADDITIONAL_GDS``
     - ``build/gds/CELL.gds``
     - our layouts, as ``make build/gds/CELL.gds`` writes them
   * - ``CORE_UTILIZATION``
     - 70
     - the share of the core taken by our cells, before the taps
   * - ``CORE_ASPECT_RATIO``, ``CORE_MARGIN``
     - 1, 2 um
     - a square core
   * - ``PLACE_DENSITY``
     - 0.78
     - the global placer's target density
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/proof/dont_touch.tcl``
     - every net of the netlist dont_touch
   * - ``SKIP_REPAIR_TIE_FANOUT``
     - 1
     - no tie insertion
   * - ``REMOVE_ABC_BUFFERS``
     - 1
     - the floorplan runs ``remove_buffers`` in place of ``repair_timing``
   * - ``DONT_BUFFER_PORTS``
     - 1
     - no port buffering
   * - ``GPL_TIMING_DRIVEN``
     - 0
     - placement without the timing-driven mode and its ``remove_buffers``
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 1
     - no ``repair_timing`` after the clock tree
   * - ``SKIP_INCREMENTAL_REPAIR``
     - 1
     - no ``repair_design`` or ``repair_timing`` after global routing
   * - ``SKIP_ANTENNA_REPAIR``, ``SKIP_ANTENNA_REPAIR_POST_DRT``
     - 1, 1
     - no antenna repair after global or detailed routing
   * - ``RECOVER_POWER``
     - 0
     - no power recovery
   * - ``OR_SEED``
     - 42
     - the detailed router's seed
   * - ``NUM_CORES``
     - ``nproc``
     - OpenROAD's threads

The platform's ``TAPCELL_TCL`` places sky130_fd_sc_hs__tapvpwrvgnd_1 every
14 um, its ``PDN_TCL`` draws met1 followpins with met4 and met5 straps, and
its ``FILL_CELLS`` (fill_1, fill_2, fill_4 and fill_8) fill the rows after
routing. Metal fill (``USE_FILL``) stays off. The variables are described in
the flow's documentation ("Variables for the OpenROAD Flow Scripts"), except
``OR_SEED``, which the flow's detailed-route step passes to
``detailed_route``.

Synthesis
---------

No synthesis step touches the netlist. With ``SYNTH_NETLIST_FILES`` set, the
flow still starts Yosys for its steps 1_1 and 1_2, but its synthesis preamble
(``scripts/synth_preamble.tcl`` of the flow) copies the netlist to
``1_2_yosys.v`` and the SDC to ``1_synth.sdc``, and exits before it reads any
source. In the run above ``1_2_yosys.v`` was identical to
``block/proof/proof.v``. OpenROAD reads it at step 1_synth with
``read_verilog`` and ``link_design``, and the floorplan's
``eliminate_dead_logic`` removed 0 instances and 0 nets.

Steps left out and steps that run
---------------------------------

Port buffering, tie insertion, ``repair_design``, ``repair_timing`` and
antenna repair are left out by the variables above, because each of them
would place kit cells (buffers, tie cells, diodes) or replace our cells by
the kit's. The flow can't skip these steps:

- The place step 3_4 (``resize.tcl``) always runs ``repair_design``, which
  inserts buffers and resizes gates. Every net of the netlist is made
  dont_touch before the floorplan, so that it can do neither. In the run above
  it reported 0 resized cells and 0 buffers, and its database is identical to
  the one before it. The instances are not made dont_touch, because
  ``global_connect`` skips a dont_touch instance (ODB-0383), and a trial with
  dont_touch instances left the supply pins of all 242 cells unconnected.
- The floorplan runs ``remove_buffers`` in place of ``repair_timing``, and
  removed 0 buffers.
- The clock-tree step runs ``clock_tree_synthesis``, which finds no clock net
  (CTS-0083), because the clock is virtual, and then detailed placement.
- The detailed-route step runs ``check_antennas``. Our LEF views carry each
  input's gate area and each output's diffusion area (see the chapter on the
  LEF abstract), so it judges the pins of our cells, and at commit af35b30 it
  reported 0 net and 0 pin violations. Antenna repair stays off, so a
  violation would stand in the report and is not mended.
- The final step runs ``global_connect``, RC extraction with the platform's
  rules, static IR-drop analysis of VDD and VSS, and the timing report.

The block is combinational. The flow needs an SDC file, so
``block/proof/proof.sdc`` defines a virtual clock of 10 ns, which gives the
paths a period to be reported against, with input and output delays of 0.
In the final timing report at tt_025C_1v80 the worst path runs from ``a[0]``
to ``eq`` through the comparator in 2.57 ns, and no net exceeds its maximum
slew, capacitance or fanout.

The masters of the final database, as ``block/proof/check_masters.py``
listed them:

.. list-table::
   :header-rows: 1

   * - master
     - instances
   * - xor3_1
     - 150
   * - xor2_1
     - 70
   * - eq2_1
     - 15
   * - xnor2_1
     - 7
   * - sky130_fd_sc_hs__tapvpwrvgnd_1
     - 62
   * - sky130_fd_sc_hs__fill_1
     - 97
   * - sky130_fd_sc_hs__fill_2
     - 100
   * - sky130_fd_sc_hs__fill_4
     - 53
   * - sky130_fd_sc_hs__fill_8
     - 57

Floorplan, seed and run times
-----------------------------

``CORE_UTILIZATION`` of 70 % gave a die of 82.505 um square and a core from
(2.40, 3.33) to (80.16, 79.92) um. Our cells take 72.4 % of the core once the
core is snapped to the rows and sites, and 74 % with the 62 taps. The 203
ports are placed on met2 at the top and bottom edges and on met3 at the sides,
in 272 slots.

``OR_SEED`` is the detailed router's seed (``detailed_route -or_seed``).
Global placement in this flow takes no seed and is deterministic: the runs on
2 and on 8 threads gave databases with the same SHA-1 at every step.

Both runs were made at commit 1fa58a2 from an empty ``build/block``:

.. list-table::
   :header-rows: 1

   * - command
     - threads
     - wall time
   * - ``taskset -c 0,1 make block``
     - 2
     - 2 min 16 s
   * - ``make block``
     - 8
     - 2 min 7 s

The flow's own step times on 2 cores add up to 89 s. Each step starts
OpenROAD twice (the flow's ``flow.sh`` runs an empty script before the step)
and reads the platform's Liberty each time, which makes up most of the rest.

.. list-table::
   :header-rows: 1

   * - steps on 2 cores
     - time, s
   * - synthesis (1_1, 1_2, 1_synth)
     - 3
   * - floorplan, taps, power grid (2_1 to 2_4)
     - 9
   * - placement (3_1 to 3_5)
     - 14
   * - clock tree (4_1)
     - 10
   * - global route (5_1)
     - 12
   * - detailed route (5_2)
     - 24
   * - fill cells, final report, GDS (5_3, 6_1, 6_report, 6_1_merge)
     - 17

Stream and shape count
----------------------

The flow's own ``6_final.gds`` holds every wire and via on the wrong GDS
layers, so ``make block`` streams the block again from ``6_final.def`` with a
tech file that ``block/stream/tech.py`` writes from the platform's own, and
counts the routing against the database (see the chapter Block GDS and shape count).
The GDS is ``build/block/proof/proof.gds`` and the count goes to
``build/block/proof/count.rpt``. At commit af35b30 every count agreed:

.. list-table::
   :header-rows: 1

   * - layer
     - ordinary wires
     - ordinary via shapes
     - special wires
     - special via shapes
   * - li1
     - 0
     - 906
     - 0
     - 0
   * - mcon
     - 0
     - 906
     - 0
     - 0
   * - met1
     - 968
     - 1716
     - 24
     - 60
   * - via
     - 0
     - 810
     - 0
     - 300
   * - met2
     - 700
     - 927
     - 60
     - 120
   * - via2
     - 0
     - 117
     - 0
     - 240
   * - met3
     - 121
     - 121
     - 60
     - 120
   * - via3
     - 0
     - 4
     - 0
     - 240
   * - met4
     - 2
     - 4
     - 5
     - 73
   * - via4
     - 0
     - 0
     - 0
     - 13
   * - met5
     - 0
     - 0
     - 5
     - 13

A via shape is one shape of a via's cell, a cut or a pad, and a wire is one
segment of a route or one box of a special net.

Sign-off
--------

``signoff/whorlgen.toml`` names the final database and the streamed GDS in
``[routed]``. At commit af35b30, ``signoff run signoff/whorlgen.toml --only
routed -v`` found every cell used as now drawn, no DRC violation in Magic or
KLayout, and an LVS match of all 4070 devices of the block. With the flow's
own GDS the same check had failed LVS (commit 1fa58a2), because the wires
were not on the kit's layers: 2917 nets in the layout against 2211 in the
schematic, the supply ports lacking the bodies and sources of every device,
and the first signal ports lacking their gates. The decks found no DRC
violation in that GDS only because they did not see its wires.
