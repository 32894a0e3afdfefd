Characterisation
================

``whorl char`` simulates one cell at one corner in a single ngspice session and
writes its tables to a result file. ``whorl liberty`` gathers the result files
of one corner into a Liberty library. Both work on the netlist that
``signoff extract`` writes, because the sign-off's arcs check simulates that
netlist again, so both sides of its comparison see the same parasitics. No
other extraction has been compared with it yet::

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
VGND and VNB by another. The netlist is included by its path relative to the
run folder. The ``.spiceinit`` sets ``ngbehavior=hsa``, ``ng_nomodcheck``,
``norefvalue`` and ``num_threads=1``, and the control section sets
``num_threads=1`` again before the first analysis. The options are those of
the sign-off's own runs (``klu method=gear reltol=1e-3 chgtol=1e-16
trtol=0.15``).

Grid
----

Both corners use 7 input slews by 7 loads. On commit 0a7ef44 a run of xor2_1
took 19.3 s at tt and 19.0 s at ss (the time that ``whorl char`` prints), and
``ngspice -b`` on a deck that only loads the tt models took 7.6 s, so the ss
grid is not reduced.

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
because every edge of one input moves the output.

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
* a delay or slew that is not above zero,
* an output more than 2 % of the supply away from the rail that the function gives, at the end of any window and in any leakage state,
* a log without ``charz done``, or an exit status other than zero.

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
the lightest load, averaged over the input's side states. rise_capacitance and
fall_capacitance come from the two edges and capacitance is their mean.
Leakage is the supply current times its voltage in nW.

The result file holds the command in its first line, then one line per item:
``cell``, ``corner`` (name, supply, temperature), ``function``, ``output``,
``inputs``, ``slews``, ``loads``, ``capacitance`` (input, rise, fall),
``leakage`` (input state as bits, power), ``arc`` (input, side state as bits,
sense, table name, values by slew and then load) and ``held`` (input, side
state, table name, values by slew).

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
``build/views/{cell}/{cell}.lef``), the footprint whorlgen_ and the name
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
group repeats the one conditional group of its sense, and OpenSTA and Yosys
read the library without a warning. Held edges are written as internal_power
on the input pin with the side state's when condition.

Tests
-----

``tests/charz.cmake`` extracts xor2_1 into a project of its own under the build
folder and requires the following: a run at 1.5 ns and 63.6 fF with a settling
scale of 0.02 fails and the same point with the usual window passes, OpenSTA
and Yosys read a library of xor2_1 and a nand2_1 test cell (which has held
edges) with no warning, each input's capacitance is within 30 % of its gate
area times the oxide capacitance of the kit's models (toxe and epsrox of
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8), and a plain ngspice
deck at 0.2963 ns and 16 fF gives the A-to-X rise with B low within 2 % of the
table. The unit tests cover the reader on garbled, missing, failed and
off-rail output, an output 1.9 % and 2.1 % of the supply from its rail, the
slowest side state with unequal tables in both orders, and the leakage
conditions of two, three and four inputs.
