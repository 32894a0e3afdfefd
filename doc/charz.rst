Characterisation
================

``whorl char`` simulates one cell at one corner in a single ngspice session and
writes its tables to a result file. ``whorl liberty`` gathers the result files
of one corner into a Liberty library. Both work on the netlist that
``signoff extract`` writes, because the sign-off's arcs check simulates that
netlist again, so both sides of its comparison see the same parasitics. The
project's own Magic script of the kit comparison gives the same capacitance on
every net of xor2_1 and the same delay (see the chapter on the kit's cells)::

   signoff extract signoff/whorlgen.toml xor2_1
   whorl char --cell xor2_1 --corner tt_025C_1v80 --netlist build/extracted/xor2_1.spice \
              --stick cells/xor2_1/xor2_1.stick --out build/char/tt_025C_1v80/xor2_1
   whorl liberty --corner tt_025C_1v80 --out build/views/whorlgen__tt_025C_1v80.lib \
                 build/char/tt_025C_1v80/xor2_1 build/char/tt_025C_1v80/xnor2_1

The stick file gives the function, the output and the inputs. The netlist's
``.subckt`` line gives the port order, and its ports must be those of the stick
file. Each run writes ``deck.sp``, ``.spiceinit``, ``run.log`` and
``CELL.char`` into its own folder, so that cells and corners can run side by
side. Every ngspice run uses one thread.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - model section
     - VPWR and VPB
     - temperature
     - settling scale
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
     - 1
   * - ss_100C_1v60
     - ss
     - 1.60 V
     - 100 C
     - 2.5

The deck loads the kit's models once, with
``.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"`` and the
section of the corner. ngspice expands ``$PDK_ROOT`` itself, so no path of the
machine is written into the deck. VPWR and VPB are driven by one source and
VGND and VNB by another. Every signal node is named ``pin_`` and the port in
lower case (``pin_eq``), because the control language reads ``eq``, ``ne``,
``gt``, ``lt``, ``ge``, ``le``, ``and``, ``or`` and ``not`` as operators, so
that ``let level = v(eq)`` fails. The netlist is included by its path
relative to the run folder. The ``.spiceinit`` sets ``ngbehavior=hsa``, ``ng_nomodcheck``,
``norefvalue`` and ``num_threads=1``, and the control section sets
``num_threads=1`` again before the first analysis. The options are those of
the sign-off's own runs (``klu method=gear reltol=1e-3 chgtol=1e-16
trtol=0.15``).

Grid
----

Both corners use 7 input slews by 7 loads. On commit 0a7ef44 a run of xor2_1
took 19.3 s at tt and 19.0 s at ss (the time that ``whorl char`` prints), and
``ngspice -b`` on a deck that only loads the tt models took 7.6 s, so the ss
grid is not reduced. On commit 3b5f2ee a full grid of the schematic netlists
of ``tests/cases/charz`` took 86.7 s for xor3_1 and 149.3 s for eq2_1 at tt,
and 88.5 s and 152.5 s at ss, each run alone on one core under ``taskset -c``
while other jobs shared the machine.

=================  =====================================================
index              values
=================  =====================================================
input slew (ns)    0.01, 0.026, 0.0585, 0.1317, 0.2963, 0.6667, 1.5
load (pF)          0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.0636
=================  =====================================================

The slews are every second index of the kit's hs tables. The heaviest load is
the max_capacitance of sky130_fd_sc_hs__xor2_1, and the loads are multiplied
by the drive that ends the cell's name (2 for xor2_2). ``--slews`` and
``--loads`` replace the grid with comma-separated lists in ns and pF.

Side states
-----------

A side state is one input's edge with every other input held at a level. It is
sensitising when the output follows the edge, and its sense is positive when
the output rises with the input. Every input state is also a leakage state.

.. list-table::
   :header-rows: 1

   * - run
     - what is simulated
     - per
   * - timed edges
     - a transient with the input rising and then falling
     - sensitising side state, slew and load
   * - held edges
     - the same, with the output held, at the lightest load
     - other side state and slew
   * - leakage
     - an operating point
     - input state

xor2_1 and xnor2_1 have four sensitising side states each and no held edge,
because every edge of one input moves the output. The same holds for xor3_1,
whose inputs have four side states each, two of either sense. In eq2_1 an edge
of A0 moves EQ only when A1 equals B1, positive with B0 high and negative with
B0 low. With A1 unlike B1 it leaves EQ held at 0, and likewise for the other
three inputs.

.. list-table::
   :header-rows: 1

   * - cell
     - sensitising side states of each input
     - held edges of each input
     - timing groups of each input
   * - xor2_1, xnor2_1
     - 2 (one of each sense)
     - 0
     - 4
   * - xor3_1
     - 4 (two of each sense)
     - 0
     - 6
   * - eq2_1
     - 4 (two of each sense)
     - 4
     - 6

Transients
----------

A transient is one point of the grid in one side state. The input is a
straight ramp whose 20 % to 80 % time is the slew, so it takes slew / 0.6 from
rail to rail. It starts rising at 0.1 ns and starts falling one settling time
after the end of its rise. The run ends one settling time after the end of the
fall. The settling time is the corner's scale times 0.6 ns plus 100 ns/pF of
load. It is too short for eq2_1, whose inner stack nodes are still charged from
the first edge when the second is timed, so eq2_1's tables are faster than an
edge after a longer rest, by more than 5 % at light loads, and fail the arcs row
on the pending list. Each edge is measured within its own window, from the
start of its ramp to the start of the next.

.. list-table::
   :header-rows: 1

   * - figure
     - measure
   * - delay
     - 50 % of the input to 50 % of the output
   * - slew
     - 20 % to 80 % of the output
   * - supply charge
     - the supply source's current integrated over the window
   * - input charge
     - the input source's current integrated over the window
   * - level
     - the output at the end of the window

The deck prints one line for each point, with the input, the side state, the
slew index, the load index, the three window times and the five figures of
both edges. Held edges print their charges and levels, leakage states print
the supply current and the output level, and the run ends with ``charz
done``.

Reading the log
---------------

The run fails, and no result file is written, on any of the following:

* a line that holds ``failed`` (a failed measure) or an error message,
* a point, held edge or leakage state that is missing, repeated or off the grid,
* a line with the wrong number of words or a value that does not parse as a finite number,
* a delay or slew that is not above zero, or a window that starts before zero,
* a delay whose output crossing (the start of its edge, half the input's ramp and the delay) lies past the run's stop time, or a slew longer than the time from the start of its edge to the stop,
* an output more than 2 % of the supply away from the rail that the function gives, at the end of any window and in any leakage state,
* a log without ``charz done``, or an exit status other than zero.

The run stops 20 ps after the end of the second window. A crossing exactly at
the stop time is read, and the bound allows a share of 1e-5 of the stop time
for the six digits that ngspice prints.

After a failed measure ngspice keeps the previous point's vector, and a
following ``echo`` prints that value under the new point. The deck therefore
drops every measured vector after each point, with ``unlet`` and ``destroy
all``, so that a failed measure leaves a short line. The level check is needed
as well, because a measure of the first edge has no end time and, in a window
that is too short, takes its crossing from the second edge. A window that is
too short is shown by ``--settle-scale``, which multiplies the settling time.

Tables
------

Delays and slews are written in ns under the output's edge (cell_rise and
rise_transition where the output rises). The energy of an edge is the supply's
charge times its voltage, less the leakage current of the state that the edge
ends in over the window. Where the output rises, the load's C V\ :sup:`2` is
taken off as well, because the supply delivers it. Energies are in pJ. The pin
capacitance is the input charge over the swing, at the slew nearest 0.05 ns and
the lightest load, the largest over the input's side states. rise_capacitance and
fall_capacitance come from the two edges and capacitance is their mean. The
largest is taken because a mean lets a fan-out whose inputs sit in their
heaviest side state load its driver past the sum that STA reads: with the mean,
stage 4 of eq2_1's chain through B1 at tt, which raises EQ through four series
pfets into four B1 pins, took 10.4 % longer than Liberty gave (``signoff run
signoff/whorlgen.toml``, row eq2_chain_b1_liberty_excess, on commit 007c9f1).
Leakage is the supply current times its voltage in nW.

The result file holds the command in its first line, then one line per item:
``cell``, ``corner`` (name, supply, temperature), ``function``, ``output``,
``inputs``, ``slews``, ``loads``, ``capacitance`` (input, rise, fall),
``leakage`` (input state as bits, power), ``arc`` (input, side state as bits,
sense, table name, values by slew and then load) and ``held`` (input, side
state, table name, values by slew).

``whorl liberty`` reads the result files again and stops with the file and
line on a delay, transition or capacitance that is not above zero, on a value
that is not a finite number, on slews or loads that are below zero or do not
rise, and on a corner line whose supply or temperature is not that of the
named corner. Energies may be below zero and are taken as they are.

Liberty
-------

The library is named whorlgen__CORNER. Its header follows the kit's hs
library: time in 1ns, voltage in 1V, current in 1mA, leakage in 1nW,
capacitance in pF, delay thresholds at 50 %, slew thresholds at 20 % and 80 %
with slew_derate_from_library 1, nom_process 1, nom_voltage and
nom_temperature of the corner, one operating_conditions group named after the
corner, voltage_map for VPWR, VPB, VGND and VNB, and one delay and one power
template for each grid size.

Each cell has its area from the LEF SIZE (``--lef``, by default
``build/views/{cell}/{cell}.lef``), the footprint ``whorlgen_`` and the name
without its drive, leakage_power with its when condition in every input state,
cell_leakage_power as their mean, and pg_pins VGND and VNB (primary_ground)
and VPB and VPWR (primary_power). Inputs carry their capacitances and
max_transition. The output carries its function, max_capacitance, internal
power for each side state and timing groups.

The stick file's function binds as in C (``!``, then ``&``, then ``^``, then
``|``), while Liberty binds ``^`` before ``&``. Every binary operation is
therefore written in its own parentheses (``(A&!B)|(!(A^B)&GTI)``).

A timing group is written for each sensitising side state, with its when
condition and its own timing_sense, so that static timing finds the fastest
side state for hold and the slowest for setup. On xor2_1 at tt, 0.1317 ns and
8 fF, the A-to-X fall takes 182 ps with B low and 118 ps with B high
(``lib/whorlgen__tt_025C_1v80.lib`` of commit e4b7b67). For each
input and sense a group without a condition follows, whose tables hold the
slowest side state of that sense at every point. For xor2_1 and xnor2_1 that
group repeats the one conditional group of its sense. For xor3_1 it takes the
slower of two, which is not always the same state: on the schematic at tt,
0.0585 ns and 4 fF, the A-to-X rise takes 235 ps with B and C low and 156 ps
with both high, and the group without a condition holds 235 ps (printed by
the case charz.wide.groups.xor3_1 on commit 3b5f2ee). Held edges are written
as internal_power on the input pin with the side state's when condition, so
eq2_1 has four such groups on each input.

Corner of a library
-------------------

Every command that reads a Liberty file of the project or of the kit checks
that the file is at the corner that it is read for, and stops with the file,
the line and both corners where it is not. A file's corner is found from its
nom_voltage and nom_temperature and from the operating_conditions group that
default_operating_conditions names. Where both give a value they must agree,
and so must nom_process and the group's process where both are given. The
Liberty process number is 1 at both corners, so only the supply and the
temperature tell the corners apart.

.. list-table::
   :header-rows: 1

   * - command
     - option
     - corner
   * - ``whorl verilog``
     - ``--lib``
     - tt_025C_1v80
   * - ``whorl datasheet``, ``whorl library``
     - ``--lib-tt`` and ``--kit-lib``
     - tt_025C_1v80
   * - ``whorl datasheet``, ``whorl library``
     - ``--lib-ss``
     - ss_100C_1v60
   * - ``whorl compare``
     - ``--lib-tt``
     - tt_025C_1v80
   * - ``whorl compare``
     - ``--lib-ss``
     - ss_100C_1v60
   * - ``whorl stagebound``
     - ``--lib``
     - that of the bench run in ``--log``

The cases views.corner.* of ``tests/views.cmake`` give the tt and ss case
libraries swapped, the tt file twice, the ss file twice, the kit's 100 C
library as ``--kit-lib``, the ss file to ``whorl verilog``, and a Liberty of
the other corner to ``whorl stagebound`` in both orders. Each must exit with
status 2 and a message that names the file and both corners.

Tests
-----

``tests/charz.cmake`` extracts xor2_1 into a project of its own under the
build folder and requires the following: a run at 1.5 ns and 63.6 fF with a
settling scale of 0.02 fails and the same point with the usual window passes,
OpenSTA and Yosys read a library of xor2_1 and a nand2_1 test cell (which has
held edges), written by the test, with no warning, each input's capacitance is
within 30 % of its gate area times the oxide capacitance of the kit's models
(toxe and epsrox of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8), and
a plain ngspice deck at 0.2963 ns and 16 fF gives the A-to-X rise with B low
within 2 % of the table.

The cases charz.xor3_1 and charz.eq2_1 characterise both cells at tt on two
slews by two loads, from netlists written from their CDL by ``sed`` (each
device line called as a subcircuit, as the extracted netlists have them, with
no parasitics) and from stick files under ``tests/cases/charz`` that hold the
header and pins alone. The drawn layouts are not needed for them. The library
of both is then read by ``tests/cases/charz/groups.py``, which works out the
side states from the stick file's function on its own and requires, for every
input, one timing group with the right when and timing_sense for each
sensitising side state, one group without a condition for each sense whose
four tables equal the slowest conditional group of that sense at every point,
one output internal_power group for each sensitising side state, one
internal_power group with its when on the input pin for each held side state,
and a leakage state for each of the 8 or 16 input states. The counts are
given apart (6 timing groups and no held edge on each input of xor3_1, 6 and
4 on each input of eq2_1). OpenSTA and Yosys read the library with no warning
(charz.wide.opensta and charz.wide.yosys).

The committed libraries, ``lib/whorlgen__tt_025C_1v80.lib`` and
``lib/whorlgen__ss_100C_1v60.lib`` with xor2_1, xnor2_1, xor3_1 and eq2_1, are
read by OpenSTA (``read_liberty``) and by Yosys (``read_liberty -lib``) in the
cases charz.committed.opensta.CORNER and charz.committed.yosys.CORNER. Each
must exit with status 0, count four cells and print no warning or error.

The reader's bounds on measured times are tested on lines of ngspice's output
for nand2_1, replayed by a stand-in for ngspice under
``tests/cases/charz/replay``. A delay of 1 s, a crossing 1 ps past the stop
time and a window that starts before zero must fail with exit status 2, and a
crossing exactly at the stop time must pass. ``whorl liberty`` must fail with
exit status 2 on result files with a negative cell_rise, fall_transition or
capacitance.

The unit tests also require that a deck for pins named EQ, A0 to B1 or GT
names no node ``v(eq)``, ``v(gt)`` or any other control-language operator.
They cover the reader on garbled, missing, failed and off-rail
output, an output 1.9 % and 2.1 % of the supply from its rail, the slowest
side state with unequal tables in both orders, and the leakage conditions of
two, three and four inputs.

Comparison with the kit's cells
-------------------------------

``whorl compare`` simulates one drawn cell and its nearest kit cell in one
ngspice deck at one corner, at the table point that the cell's datasheet
states, and writes every figure of both cells to a result file::

   whorl compare --cell xor2_1 --corner tt_025C_1v80 --stick cells/xor2_1/xor2_1.stick \
                 --netlist build/kit/xor2_1/xor2_1.spice \
                 --kit-netlist build/kit/xor2_1/sky130_fd_sc_hs__xor2_1.spice \
                 --lib-tt build/views/whorlgen__tt_025C_1v80.lib \
                 --out build/compare/tt_025C_1v80/xor2_1.cmp

The Makefile gives it the two netlists that are written into
``build/kit/CELL`` for this deck alone, one of our cell and one of the kit
cell, each a ``.subckt`` in the kit's port order whose transistors are called
as the subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. Our
netlist's ports must be those of the stick file, and the kit netlist's ports
the supplies, the output and the inputs of the kit cell's function. The kit
cell is the nearest kit cell of the cell's datasheet (sky130_fd_sc_hs__xor2_1,
sky130_fd_sc_hs__xnor2_1, sky130_fd_sc_hs__xor3_1, and
sky130_fd_sc_hs__xnor3_1 for eq2_1). The command holds the kit cell's function
in a table of its own, which is checked twice: every output level in the deck
must lie on the rail that the function gives, and ``whorl datasheet``
compares the function with the one in the kit's Liberty over every input
state.

The point is the stated entry of the cell's datasheet at the corner (see the
section Stated entry of the chapter on Verilog models and datasheets), read
from our Liberty: ``--lib-tt`` at tt, and ``--lib-tt`` with ``--lib-ss`` at ss,
because the ss entry takes its target load from the tt capacitances. ``--slew
NS`` and ``--load PF`` give the point instead, and cannot be given together
with the Liberty files. The run folder is the output's path without
``.cmp`` (``build/compare/tt_025C_1v80/xor2_1``), and holds ``deck.sp``,
``.spiceinit`` and ``run.log``.

.. list-table::
   :header-rows: 1

   * - item
     - choice
   * - models
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, the corner's section, loaded once
   * - settings
     - the ``.spiceinit``, ``.option`` line and ``num_threads=1`` of ``whorl char``
   * - supplies
     - VPWR and VPB of each cell from a source of its own (``vsupply_ours``, ``vsupply_kit``), VGND and VNB of both from one
   * - inputs
     - a straight ramp source for each input, timed as in ``whorl char``
   * - loads
     - one capacitor of the point's load on each output
   * - transients
     - one for each sensitising side state, with the input rising and then falling
   * - leakage
     - an operating point in every input state

Where both cells have the same inputs, output and function (xor2_1, xnor2_1
and xor3_1), one set of input sources drives both, each transient and each
operating point serves both cells, and each cell is measured on its own output
and supply. Their figures are compared arc by arc. eq2_1 and
sky130_fd_sc_hs__xnor3_1 have other pins and another function, so each cell
has input sources of its own and is run through its own side states, 16 and 12,
while the other cell's inputs stay low. Their slowest delay, slowest
transition, largest energy and mean leakage are compared. The result file
says which with its ``compared`` line (``arcs`` or ``worst``), and the command
prints it. Edges that leave the output held are not run.

The figures are those of ``whorl char`` at one point: the delay from 50 % of
the input to 50 % of the output, the transition from 20 % to 80 % of the
output, and the energy of each output edge from the cell's own supply, less
the leakage of the state that the edge ends in over its window and, where the
output rises, less the load's C V\ :sup:`2`. The energy that is compared is
the sum of the rise and the fall in one side state. Leakage is the supply
current times its voltage in every input state.

Every line that the deck prints for a cell begins with ``ours`` or ``kit``.
The log is split by that word, with the other cell's lines left blank so that
the line numbers hold, and lines of neither cell, such as ngspice's messages,
are kept for both. Each cell's lines are then read by the characterisation's
own reader (see Reading the log), with every check that it makes. On top of
these, a side state whose energy of a rise and a fall is at or below zero, or
an input state whose leakage is at or below zero, stops the run with status 2,
because a cycle that ends where it began takes energy from the supply, so such
a figure shows a measure of the wrong supply, edge or window.

The result file holds the command in its first line, then one line per item.

.. list-table::
   :header-rows: 1

   * - line
     - holds
   * - ``corner``
     - name, supply in V, temperature in C
   * - ``models``
     - the model file under ``$PDK_ROOT`` and its section
   * - ``deck``
     - the deck's path
   * - ``slew``, ``load``
     - the point in ns and pF
   * - ``compared``
     - ``arcs`` or ``worst``
   * - ``cell``, ``function``, ``inputs``
     - ``ours`` or ``kit``, then the cell's name, its function as a stick file writes it, its inputs in port order
   * - ``state``
     - ``ours`` or ``kit``, input, side state as bits, sense, then the delays of the output's rise and fall, its transitions in ns, and the energies of its rise and fall in pJ
   * - ``leakage``
     - ``ours`` or ``kit``, input state as bits, power in nW

On commit 0100b67, with build/kit holding for each cell signoff's extraction
of our cell twice, the second copy renamed to the kit cell (xor3_1's with an
inverter after it for sky130_fd_sc_hs__xnor3_1), ``taskset -c 0,1 make -j2
compare`` ran the eight decks in 40.7 s on a machine that other jobs shared.
The times that the command printed are below. Loading the models takes about
7 s of each.

.. list-table::
   :header-rows: 1

   * - cell
     - side states
     - tt_025C_1v80, s
     - ss_100C_1v60, s
   * - xor2_1
     - 4, both cells in each transient
     - 7.2
     - 7.4
   * - xnor2_1
     - 4, both cells in each transient
     - 8.8
     - 7.0
   * - xor3_1
     - 12, both cells in each transient
     - 8.8
     - 10.4
   * - eq2_1
     - 16 and 12, each cell through its own
     - 12.4
     - 12.3

``whorl datasheet`` and ``whorl library`` read the file again and stop with
the file and line on a first line that does not name ``whorl compare``, a line
or value that they cannot read, an item given twice, a corner whose supply or
temperature is not that of its name, models other than the combined library
or a section other than the corner's, a slew, load, delay, transition or
leakage that is not above zero, an energy of a rise and a fall that is not
above zero, a side state that is missing, repeated, of the wrong sense or not
sensitising in the cell's function, an input state's leakage that is missing
or not an input state, and a ``compared`` line that the two functions do not
bear out.

Tests of the comparison
^^^^^^^^^^^^^^^^^^^^^^^

``tests/compare.cmake`` runs ``whorl compare`` at tt on signoff's extraction
of xor2_1 (the netlist of the case charz.extract) as our cell and on a copy of
it renamed to sky130_fd_sc_hs__xor2_1, written by the test, as the kit's cell,
at the entry of ``lib/whorlgen__tt_025C_1v80.lib`` (0.1317 ns and 16 fF). Three
cases read the result.

.. list-table::
   :header-rows: 1

   * - case
     - requires
   * - compare.against_liberty
     - every delay, transition, energy of a rise and a fall, and leakage of our column within 2 % of the same entry of ``lib/whorlgen__tt_025C_1v80.lib``, and each edge's energy within 2 % of the sum, so that an edge taken for the other shows
   * - compare.same_netlist
     - both columns, which come from one netlist, equal within 0.1 %
   * - compare.hand_energy
     - the kit column's supply energy while X rises with A and B low, within 1.0 to 1.2 times V\ :sup:`2` times the load plus the extracted capacitors on X

The hand estimate rests on the xor2_1 netlist. With B low, the B pfets hold
the nets m and ps at VPWR and the B nfet cuts ns off from VGND, so that while
A rises the supply charges X and, through the A nfet, ns, whose extracted
capacitors are 0.02 fF. The load and the capacitors on X are therefore the
least that the supply must charge, and the drain junctions on X, which the
netlist gives as areas rather than as capacitors, and the current through both
networks while they switch add to it. The supply energy over the edge is the
figure of the rise plus the load's C V\ :sup:`2` that the command took off.

On commit 0100b67 compare.against_liberty printed a difference of 0.00 % for
every figure, compare.same_netlist a largest difference of 0.0000 %, and
compare.hand_energy a supply energy of 58.49 fJ over the edge (the figure of
6.65 fJ and the load's 51.84 fJ) against 53.59 fJ for 16 fF and the 0.540 fF
on X, a ratio of 1.091. From these figures, a factor of 2 on the energy would
read 2.18 or 0.55, the falling edge's energy taken for the rise 1.32, and the
load's C V\ :sup:`2` taken off the fall 2.06, each outside the bounds.

The unit tests (CompareDeck, CompareLog, CompareFigures and CompareResult in
``tests/unit/compare_test.cpp``) require one transient and one operating point
for both cells where they compare arc by arc and one set for each cell where
they do not, no node named after a control-language operator, the log's lines
split with their numbers, an energy of a rise and a fall and a leakage just
above zero to pass and at zero and below to fail, the slowest side state and
the largest energy picked with unequal values in both orders, and the result
file read back as written. The reader must fail on a delay or transition at
zero, an energy sum at zero and below it, a leakage, slew or load at or below
zero, a garbled value, another command's first line, a side state that is
missing, repeated, of the wrong sense or not a side state, a leakage state
that is missing or not an input state, another role, corner, supply or model
section, and a ``compared`` line that the functions do not bear out.

The writer's checks are tested on lines of ngspice's output for xor2_1 beside
a stand-in of the kit's cell (``tests/cases/compare/standin__xor2_1.spice``,
our schematic under the kit cell's name), replayed by the stand-in for ngspice
of the characterisation's tests. Each of these must exit with status 2 and
name the problem: the kit cell's energy of a rise and a fall with A and B low
set to -0.001 fJ, its leakage in input state 00 set to zero, a failed measure,
a missing point, a garbled value and an output 0.1 V off its rail. The same
energy set to 0.001 fJ must pass. ``whorl compare`` must also exit with status
2 on a kit netlist that does not exist, a kit netlist without the kit cell's
``.subckt``, ``--slew`` without ``--load``, and an ss run without ``--lib-ss``.
