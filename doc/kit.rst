Kit cells beside ours
=====================

Each drawn cell is simulated beside its nearest kit cell in one deck, so
both cells must be extracted in the same way. The build cuts the kit cell
from the platform GDS into ``build/kit/`` and extracts it and our cell with
one Magic Tcl script of the project's own, ``kit/extract.tcl``, with the same
settings for both. Nothing of the kit's cell is committed, and it never
enters the library, its Liberty or a sign-off configuration.

``signoff extract`` can't take a kit cell, because it compares the extracted
netlist with the cell's schematic and the platform ships no schematic of the
kit's cells. Given the cut GDS of sky130_fd_sc_hs__xor2_1 and a CDL that holds
only our xor2_1, it stops with ``the schematic of sky130_fd_sc_hs__xor2_1 has
no .subckt sky130_fd_sc_hs__xor2_1``. Its own Magic script is not copied. The
script of this page is therefore compared once with ``signoff extract`` on
xor2_1, net by net and in one delay (see `Comparison with signoff extract`_).

Cells and files
---------------

The nearest kit cell of a drawn cell is the one that its width row in the
sign-off limits names (``no wider than sky130_fd_sc_hs__xor2_1``). The
Makefile reads it from there, and ``make -s kit-pairs`` prints each pair.

.. list-table::
   :header-rows: 1

   * - drawn cell
     - ports
     - nearest kit cell
     - ports
   * - xor2_1
     - A B VGND VNB VPB VPWR X
     - sky130_fd_sc_hs__xor2_1
     - A B VGND VNB VPB VPWR X
   * - xnor2_1
     - A B VGND VNB VPB VPWR Y
     - sky130_fd_sc_hs__xnor2_1
     - A B VGND VNB VPB VPWR Y
   * - xor3_1
     - A B C VGND VNB VPB VPWR X
     - sky130_fd_sc_hs__xor3_1
     - A B C VGND VNB VPB VPWR X
   * - eq2_1
     - A0 A1 B0 B1 VGND VNB VPB VPWR EQ
     - sky130_fd_sc_hs__xnor3_1
     - A B C VGND VNB VPB VPWR X

``make kit`` writes the files below. The side-by-side decks of ``whorl compare`` read the two netlists of each cell, and the datasheets and the library page read the decks' results, so ``make views-built`` and ``make`` build them too.

.. list-table::
   :header-rows: 1

   * - file
     - contents
     - written by
   * - ``build/kit/KIT.gds``
     - the kit cell KIT alone, flattened, from
       ``$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds``
     - ``kit/cut.py``
   * - ``build/kit/CELL/CELL.spice``
     - our cell, extracted from ``build/gds/CELL.gds``
     - ``kit/extract.tcl``
   * - ``build/kit/CELL/KIT.spice``
     - the nearest kit cell of CELL, extracted from ``build/kit/KIT.gds``
     - ``kit/extract.tcl``
   * - ``build/kit/CELL/*.log``, ``*.ext``
     - Magic's log and extraction files of each run
     - Magic

The cut runs in the KLayout module of ``$PYTHON_EXE``. It fails with exit
status 2 on a missing or unreadable GDS, a cell that the GDS doesn't hold and
a failed write, and it writes the GDS without time stamps.

Extraction script
-----------------

The script is run once for each cell, with its inputs in the environment::

   KIT_GDS=build/kit/sky130_fd_sc_hs__xor2_1.gds KIT_CELL=sky130_fd_sc_hs__xor2_1 \
   KIT_LEF=$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef \
   KIT_SPICE=build/kit/xor2_1/sky130_fd_sc_hs__xor2_1.spice \
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc kit/extract.tcl </dev/null

For our cells ``KIT_LEF`` is the committed ``cells/CELL/CELL.lef``. The
script takes these steps:

#. It reads the port order from the LEF. The inputs come first, then the pins
   whose USE is POWER or GROUND, then the outputs, each group in the order of
   the LEF's PIN statements. This is the order of the cell table of the
   whorlgen architecture (section Cells) and of our CDL. The merged LEF lists
   the kit's outputs before the supply pins (A B X VGND VNB VPB VPWR) and the
   kit's Liberty lists the supply pins first, so neither is used as it stands.
   A pin that is neither input, output, power nor ground, and a cell without
   VNB or VPB, fail.
#. It reads the GDS in the magicrc's default input style, ``sky130()``, for
   both cells, loads the cell and requires it to be flat.
#. It makes every label a port, then takes the port off every label that is
   no LEF pin (the kit's cells carry their own name on the comment layer), and
   numbers the ports in the LEF's order. A LEF pin without a label fails.
#. It extracts in the style ``ngspice()`` with capacitance to the substrate
   and coupling capacitance between nets, without resistance, and writes the
   netlist with ``ext2spice`` (format ngspice, ``cthresh 0``, ``rthresh
   infinite``, ``merge none``, ``scale off``, the top cell as a subcircuit).
#. It reads the netlist back and requires the ``.subckt`` line in the port
   order, every device a kit transistor of 1.8 V called as a subcircuit
   (``sky130_fd_pr__nfet_01v8``, its ``_lvt`` variant, ``sky130_fd_pr__pfet_01v8``
   and its ``_lvt`` and ``_hvt`` variants), the body of every n-channel device
   on VNB and of every p-channel device on VPB, and no line but transistors
   and capacitors. Only then is the netlist moved to its name.

Every failure prints ``extract.tcl: <file>: <what>`` and ends Magic with exit
status 2, a Tcl error included, so that Magic never waits at its prompt. Both
sides of the comparison simulate with the models of
``libs.tech/combined/sky130.lib.spice``, which hold every device named here.
Magic reads the kit's n-channel devices as ``sky130_fd_pr__nfet_01v8_lvt``,
because the kit's cells draw lvtn (125/44) over them.

.. list-table::
   :header-rows: 1

   * - cell
     - nfets
     - pfets
     - capacitors
   * - xor2_1
     - 5
     - 5
     - 44
   * - sky130_fd_sc_hs__xor2_1
     - 5
     - 5
     - 43
   * - xnor2_1
     - 5
     - 5
     - 44
   * - sky130_fd_sc_hs__xnor2_1
     - 5
     - 5
     - 43
   * - xor3_1
     - 10
     - 10
     - 89
   * - sky130_fd_sc_hs__xor3_1
     - 11
     - 11
     - 89
   * - eq2_1
     - 10
     - 10
     - 105
   * - sky130_fd_sc_hs__xnor3_1
     - 11
     - 11
     - 92

The counts are those that ``make kit`` printed at commit 8c0cc84. With
``cthresh 0`` the netlists keep capacitors of 0 fF (three in xor2_1).
``make -j3 kit`` took 4.5 s from an empty ``build/kit``, and ``taskset -c 0,1
make -j2 kit`` took 8.3 s.

Comparison with signoff extract
-------------------------------

``make kit-compare`` extracts xor2_1 with the script and with ``signoff
extract signoff/whorlgen.toml``, then runs ``kit/compare.py`` twice on the two
netlists and writes ``build/kit/compare.rpt``. Internal nets have other names
on each side, so they are paired by their place in the transistor graph:
each net is labelled by the roles it plays (gate, source or drain, body) on
each transistor model, and the labels are refined over the neighbouring
devices until no class splits further. Ports pair by name. Device sizes take
no part in the pairing, so a netlist with other widths still pairs its nets
and is judged on its capacitance and delay alone.

A net's total capacitance is the sum of every capacitor on it, to the
substrate (VNB) and to other nets. The delay comes from ``kit/delay.sp``, one
ngspice deck with both netlists under their own subcircuit names:
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``, 25 C,
1.80 V, B low, A driven by a straight ramp of 0.1317 ns from 20 % to 80 %
(0.2195 ns from rail to rail) and each X loaded by 16 fF, one thread. The
delay is from A at 50 % to X rising through 50 %, and X of each netlist must
start below 10 % and end above 90 % of the supply.

The figures below come from ``make kit-compare`` at commit 8c0cc84.

.. list-table::
   :header-rows: 1

   * - net (script = signoff extract)
     - script, fF
     - signoff extract, fF
     - ratio
   * - A
     - 0.74685
     - 0.74685
     - 1.0000
   * - B
     - 1.03232
     - 1.03232
     - 1.0000
   * - VGND
     - 0.87759
     - 0.87759
     - 1.0000
   * - VNB
     - 2.43450
     - 2.43450
     - 1.0000
   * - VPB
     - 1.42572
     - 1.42572
     - 1.0000
   * - VPWR
     - 0.91022
     - 0.91022
     - 1.0000
   * - X
     - 0.54046
     - 0.54046
     - 1.0000
   * - a_109_378# = ps
     - 0.02176
     - 0.02176
     - 1.0000
   * - a_109_47# = n1
     - 0.92693
     - 0.92693
     - 1.0000
   * - a_299_378# = m
     - 0.28162
     - 0.28162
     - 1.0000
   * - a_381_47# = ns
     - 0.01707
     - 0.01707
     - 1.0000

The delay is 329.50 ps from both netlists (ratio 1.0000), which is the
figure of our Liberty at the same slew and load (329.54 ps, A to X rising
when !B). The two netlists agree on every net to the last printed digit. The
script's netlist holds 44 capacitors and the sign-off's 41, the difference
being the three of 0 fF, which the sign-off's netlist leaves out.

Tolerance
---------

A net fails when the ratio of the larger total to the smaller is above 1.02
and the two differ by more than 0.002 fF. The delay fails when the ratio of
the two delays is above 1.02. With the agreement measured above, 2 % leaves
room only for the last printed digit (0.00001 fF in the script's netlist,
five significant digits in the sign-off's) and is 50 times smaller than the
factor of 2 that the comparison must catch. The floor of 0.002 fF keeps a net
of a few attofarads from failing on rounding alone. It is 8.5 times below the
smallest net of xor2_1 (ns, 0.01707 fF), so a factor of 2 on any net of xor2_1
still fails. A net whose total is below 0.002 fF is judged by the floor
alone. Exit status 1 means a net or the delay outside the tolerance, ports
that differ, or a net without a partner on the other side. Exit status 2
means a missing or garbled netlist, nets that the transistors can't tell
apart, or a failed or unreadable ngspice run.

Tests
-----

``tests/kit.cmake`` cuts the four kit cells, extracts them and our four cells
(compacted afresh by the read-back tests), checks each ``.subckt`` line
against the ports of the cell table, runs ``signoff extract`` on the same GDS
of xor2_1 in a project of its own and compares the two netlists. The cases
below run ``kit/compare.py`` on two netlists written here,
``tests/cases/kit/xor2_1.spice`` (the CDL's devices and round capacitances)
and ``xor2_1_renamed.spice`` (the same circuit with Magic's names for the
inner nets, the lines in another order and the values in farads), each case
with one planted change. Every case checks the exit status and the message.

.. list-table::
   :header-rows: 1

   * - case
     - planted change
     - exit status
   * - capacitance_same
     - none
     - 0
   * - capacitance_within
     - X from 0.41000 to 0.41780 fF (ratio 1.0190)
     - 0
   * - capacitance_past_right, capacitance_past_left
     - X from 0.41000 to 0.41860 fF (ratio 1.0210), on each side
     - 1
   * - capacitance_twice
     - ns from 0.00800 to 0.01600 fF
     - 1
   * - capacitance_floor_within
     - ns from 0.00800 to 0.00990 fF (0.0019 fF apart)
     - 0
   * - capacitance_floor_past
     - ns from 0.00800 to 0.01010 fF (0.0021 fF apart)
     - 1
   * - capacitance_missing_left, capacitance_missing_right
     - a net on one side only, on each side
     - 1
   * - capacitance_ports
     - A and B swapped in the ``.subckt`` line
     - 1
   * - capacitance_alike
     - two nets that only capacitors touch, on both sides
     - 2
   * - capacitance_resistor, capacitance_value, capacitance_negative
     - a resistor line, an unreadable value, a negative value
     - 2
   * - capacitance_truncated, capacitance_empty, capacitance_missing
     - no ``.ends``, an empty file, no file
     - 2
   * - capacitance_other_cell, capacitance_other_device
     - the subcircuit of xnor2_1, a device of model ``pmos``
     - 2
   * - delay_same
     - none
     - 0
   * - delay_within
     - the output pfet of A to X at 0.79 um instead of 0.84 um (ratio 1.0195)
     - 0
   * - delay_past_right, delay_past_left
     - that pfet at 0.785 um (ratio 1.0216), on each side
     - 1
   * - delay_twice
     - that pfet at 0.42 um and 0.25 um long (ratio 2.08)
     - 1
   * - delay_failed_run
     - that pfet at 0.30 um, a width for which the models hold no bin (ngspice:
       could not find a valid modelname)
     - 2
   * - delay_ports, delay_truncated
     - A and B swapped, no ``.ends``
     - 2

Further cases run the script on a missing or garbled GDS, a cell that the
GDS doesn't hold, a missing LEF, a LEF without the cell, an unset
``KIT_SPICE``, a LEF pin without a label, a pin of direction INOUT and USE
SIGNAL, a LEF without VNB, and our xor2_1 with its VPB label moved from the
nwell onto the VPWR rail, whose p-channel bodies then fall on the nwell's own
net. Each fails with exit status 2. The cut fails with exit status 2 on a
cell that the GDS doesn't hold (and writes nothing), a missing GDS and a
garbled GDS. With the script's ratios raised to 2.5 and its floor to 0.02 fF
for one run, the tests capacitance_past_right, capacitance_past_left,
capacitance_twice, capacitance_floor_past, delay_past_right, delay_past_left
and delay_twice failed, so each of them rests on the limit that it names.
``ctest -R '^kit\.' -j3`` took 32 s, of which the seven ngspice runs take
about 12 s each.
