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
load. Each edge is measured within its own window, from the start of its ramp
to the start of the next.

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
