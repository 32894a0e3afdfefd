Chain benches
=============

signoff's logic and arcs checks drive each cell from ideal sources. The chain
benches drive cells from cells of their own kind instead, so that a cell whose
input loads its driver through a switch, or whose output does not restore,
shows it in the stage delay and the swing. ``benches/xor2_chain.sp`` chains
xor2_1 and ``benches/xnor2_chain.sp`` is the same deck with xnor2_1. Each deck
holds two chains, one through input A and one through input B, fed from one
ramp source (0 to VPWR in 0.1 ns, rising at 0.5 ns and falling at 4.5 ns).
``benches/xor3_chain.sp`` and ``benches/eq2_chain.sp`` hold a chain through
every input of xor3_1 and of eq2_1 in the same form (see Cells of three and
four inputs).
signoff runs them on its own extraction of the layouts, with the corner's
models, temperature and supply.

Chain
-----

Each chain has nine cells. Stage 0 shapes the ramp, so that stage 1 is driven
by a cell as well. Stages 1 to 4 are measured, and stages 5 to 8 are the
fan-out of four that stage 4 drives. The chained input is A in one chain and B
in the other, and the side input of each stage is tied to a rail so that the
edge passes. The side inputs alternate, so every cell is measured in both
sensitising side states and on both edges.

.. list-table::
   :header-rows: 1

   * - stage
     - drives
     - side input, xor2_1
     - side input, xnor2_1
     - output on the source's rise
   * - 0
     - stage 1
     - VGND
     - VPWR
     - rises
   * - 1
     - stage 2
     - VGND
     - VPWR
     - rises
   * - 2
     - stage 3
     - VPWR
     - VGND
     - falls
   * - 3
     - stage 4
     - VGND
     - VPWR
     - falls
   * - 4
     - stages 5 to 8
     - VPWR
     - VGND
     - rises
   * - 5 to 8
     - nothing
     - VGND
     - VGND
     - load only

Every chain node is measured in a window of its own edge (0 to 4.5 ns for the
source's rise, 4.5 to 9 ns for its fall) and in the direction the table gives.
A node that moves the wrong way, or too late, fails its measure, and the run
is void. Delays are taken at 50 % of the supply and slews from 20 % to 80 %,
the thresholds of the library's Liberty.

Cells of three and four inputs
------------------------------

The xor3_1 deck holds three chains (a, b and c) and the eq2_1 deck four (a0,
a1, b0 and b1), each of nine cells as above. With two or three side inputs an
input has four sensitising side states, so stages 1 to 4 hold the other inputs
in the four of them, one stage each, in the order that keeps the edges of the
xor2_1 chains: stages 1 and 3 follow their input, stages 2 and 4 invert it.
Every chain thus takes each sensitising side state of its input once, both
senses and both edges. Stage 0 follows its input, and the fan-out holds every
other input low, which in eq2_1 is a state that inverts, so that every output
moves and the swing is measured on all of them.

.. list-table::
   :header-rows: 1

   * - chain
     - other inputs, in port order
     - stages 0 and 1
     - stage 2
     - stage 3
     - stage 4
   * - a, xor3_1
     - B C
     - 00
     - 01
     - 11
     - 10
   * - b, xor3_1
     - A C
     - 00
     - 01
     - 11
     - 10
   * - c, xor3_1
     - A B
     - 00
     - 01
     - 11
     - 10
   * - a0, eq2_1
     - A1 B0 B1
     - 010
     - 000
     - 111
     - 101
   * - a1, eq2_1
     - A0 B0 B1
     - 001
     - 000
     - 111
     - 110
   * - b0, eq2_1
     - A0 A1 B1
     - 100
     - 000
     - 111
     - 011
   * - b1, eq2_1
     - A0 A1 B0
     - 010
     - 000
     - 111
     - 101

The nets of a chain are named by its input in lower case and the stage
(``a0`` to ``a8``), and with ``_`` between the two where the input's name ends
in a digit (``a0_0`` to ``a0_8``), so that stage 1 of chain a1 is ``a1_1``
and never stage 11 of a chain a. The figures carry the same names
(``a0_1_first_ps``, ``a0_stage_ps``).

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``a_stage_ps``, ``b_stage_ps``
     - ps
     - mean delay of stages 1 to 4 over both edges, chain through A or B
   * - ``low_pct``
     - %
     - the highest low level that any of the 18 outputs reaches, as a share of the supply
   * - ``high_pct``
     - %
     - the lowest high level that any of the 18 outputs reaches, as a share of the supply
   * - ``a1_first_ps`` to ``b4_second_ps``
     - ps
     - delay of one stage on the source's rise (first) or fall (second)
   * - ``a1_first_slew_ps`` to ``b4_second_slew_ps``
     - ps
     - input slew of that stage, 20 % to 80 %

The stage figures have no row of their own. ``whorl stagebound`` reads them
after each run and prints the comparison with Liberty (see Delay against
Liberty).

Rows
----

The rows of ``signoff/whorlgen.toml`` for xor2_1 are listed below. xnor2_1 has
the same rows under ``xnor2_chain``.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - corners
   * - ``xor2_chain_swing_low``
     - ``xor2_chain.low_pct``
     - -10 to 10 %
     - both
   * - ``xor2_chain_swing_high``
     - ``xor2_chain.high_pct``
     - 90 to 110 %
     - both
   * - ``xor2_chain_a_tt``, ``xor2_chain_b_tt``
     - ``xor2_chain.a_stage_ps``, ``xor2_chain.b_stage_ps``
     - at most 250 ps
     - tt_025C_1v80
   * - ``xor2_chain_a_ss``, ``xor2_chain_b_ss``
     - ``xor2_chain.a_stage_ps``, ``xor2_chain.b_stage_ps``
     - at most 500 ps
     - ss_100C_1v60
   * - ``xor2_chain_a_liberty_excess``, ``xor2_chain_b_liberty_excess``
     - ``xor2_chain.a_liberty_excess_pct``, ``xor2_chain.b_liberty_excess_pct``
     - -10 to 10 %
     - both
   * - ``xor2_chain_a_liberty_shortfall``, ``xor2_chain_b_liberty_shortfall``
     - ``xor2_chain.a_liberty_shortfall_pct``, ``xor2_chain.b_liberty_shortfall_pct``
     - -10 to 10 %
     - both

xor3_1 has the same rows under ``xor3_chain`` with a delay row and a pair of
Liberty rows for each of a, b and c, and eq2_1 under ``eq2_chain`` for each of
a0, a1, b0 and b1 (``eq2_chain_a0_tt`` reads ``eq2_chain.a0_stage_ps``). The
stage delay of both is bounded at 400 ps at tt_025C_1v80 and 800 ps at
ss_100C_1v60. Their swing and Liberty rows are those of xor2_1. These rows
run once the two layouts are drawn and listed among the library's cells.

The swing rows have both limits because a low level that undershoots the rail
is negative, and a lone upper limit met only by a negative value fails. The
Liberty rows have both limits for the same reason, because a chain that is
faster than Liberty at every stage has a negative excess. Their lower limit
adds nothing, since an excess below -10 % at every stage is a shortfall above
10 %.

Note that ``signoff sim --corner`` prints every row at the chosen corner, so a
run of the xor2_1 bench at ss_100C_1v60 shows ``xor2_chain_b_tt`` (250 ps) as
missed. ``signoff run`` judges each delay row at its own corner only.

Results
-------

The figures come from ``signoff run signoff/whorlgen.toml --only spec -v`` and
from ``signoff sim signoff/whorlgen.toml BENCH --corner CORNER`` of each bench
at each corner (signoff 1.6c, ngspice-45), both on signoff's extraction of the
layouts of commit e4b7b67. The two runs agree on every figure.

.. list-table::
   :header-rows: 1

   * - figure
     - xor2_1, tt
     - xor2_1, ss
     - xnor2_1, tt
     - xnor2_1, ss
   * - stage delay through A, ps
     - 164.6
     - 241.1
     - 141.1
     - 210.3
   * - stage delay through B, ps
     - 180.0
     - 263.5
     - 157.8
     - 233.6
   * - highest low level, %
     - -0.74
     - -0.22
     - -0.91
     - -0.85
   * - lowest high level, %
     - 100.84
     - 100.93
     - 100.00
     - 100.01

Every row is met. The slowest stage is stage 4 rising into the fan-out of four
in the chain through B (xor2_1 346.6 ps at tt and 456.3 ps at ss, xnor2_1
353.3 ps and 467.2 ps, ``b4_first_ps`` of the ``signoff sim`` runs). Chains
through B are 9 to 12 % slower than through A in both cells.

Two planted faults show that the figures move. Each was run as ``signoff sim``
at tt of a copy of the xor2_1 deck and of ``signoff/whorlgen.toml`` under
``build/``, on the layouts of commit e4b7b67. A 65 kOhm resistor from stage
2's output to ground lowers ``high_pct`` to 87.9 %, past the row. Tying stage
3's side input to the wrong rail makes its output move the wrong way, and the
run is void.

RC estimate
-----------

Stage 4 of the xor2_1 chain through A has its side input at VPWR, so its
output rises through two stacked 0.84 um pfets (gates A and n1) and falls
through two stacked 0.64 um nfets (gates A and B). Its load is dominated by
the four A pins it drives.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - A pin, gates
     - 4.37 fF
     - two nfets of 0.64 um and two pfets of 0.84 um, Cox from toxe (8.32 and 8.16 fF/um2), L less 2 dlc, cgso and cgdo
   * - A pin, wires
     - 0.75 fF
     - the Cw entries of net A in the extracted netlist
   * - stage output
     - 2.09 fF
     - drain junctions (1.57 fF at zero bias, taken at 0.75 of that for the reverse bias), overlap 0.37 fF, wires 0.54 fF
   * - load, fan-out of four
     - 22.55 fF
     - four A pins and the stage output
   * - R of one pfet, 0.84 um
     - 9.43 kOhm
     - mean of V/I at a drain voltage of 1.8 V (156.6 uA) and 0.9 V (122.2 uA), from ``benches/device_resistance.sp`` (one device at tt with its gate at the rail)
   * - R of one nfet, 0.64 um
     - 4.84 kOhm
     - the same (290.8 uA and 258.2 uA)

The device currents are printed by ``ngspice -b benches/device_resistance.sp``,
run on commit 0a7ef44. The extracted netlist is ``build/extracted/xor2_1.spice``, written by
``signoff extract signoff/whorlgen.toml xor2_1 xnor2_1`` on the layouts of
commit e4b7b67. With 0.69 RC and two devices in each stack, the rise is
estimated at 293 ps and the fall at 151 ps. The bench gives 315.8 ps (input
slew 44 ps) and 167.6 ps (input slew 131 ps), ``a4_first_ps`` and
``a4_second_ps`` of ``signoff sim`` at tt, within 8 % and 11 %. A swapped edge
would turn the 2:1 ratio of rise to fall around, and a fan-out of one in place
of four would put the estimate three times lower. The gate term takes Cox W L
in full, which is an upper bound. The characterised capacitance of pin A at tt
is 4.00 fF in ``lib/whorlgen__tt_025C_1v80.lib``, 22 % below the estimate of
5.12 fF, and with it the estimates are 235 ps and 121 ps. The bench is
therefore 8 to 34 % slower than the estimates of the rise and 11 to 39 %
slower than those of the fall, well inside a factor of 2.
A stack is slower than twice one device, because the device nearer the output
has its source off the rail.

Delay against Liberty
---------------------

A bound on the stage delay alone can pass while Liberty is wrong, because the
chain's delay is never compared with the table that STA reads. Every measured
stage of every chain is therefore compared with Liberty at both corners, on
both edges.

For each stage, the input slew is the stage's own slew figure
(``a1_first_slew_ps`` for stage 1 of the chain through A on the source's
rise). The load is the sum of the Liberty ``capacitance`` of the pins that the
stage drives (one pin for stages 1 to 3, four for stage 4). The Liberty delay
is read from the table of the chained input to the output, for the stage's
output edge, in the timing group whose ``when`` holds in the stage's side
state, by bilinear interpolation between the grid points. The simulated delay
must not exceed that Liberty delay by more than 10 % or 5 ps, whichever is
greater, and the Liberty delay must not exceed the simulated one by more than
the same margin. The margin is wider than the arcs check's 5 % or 2 ps because
a driven edge is not a straight ramp.

``rise_capacitance`` and ``fall_capacitance`` of every pin differ from its
``capacitance`` by under 0.5 % in both Liberty files. Taken for the stage's
own edge, they move its Liberty delay by at most 1.6 ps (0.33 %, stage 4 of
the xnor2_1 chain through B at ss), so ``capacitance`` is taken for both
edges. That figure comes from ``whorl stagebound`` on the logs of the
``signoff sim`` runs of Results, with copies of both Liberty files of commit
e4b7b67 in which ``capacitance`` is replaced by the rise or the fall value.

Command
~~~~~~~

``whorl stagebound`` makes the comparison. It runs as the ``post`` script of
each chain bench, after every run of the deck, and reads:

.. list-table::
   :header-rows: 1

   * - option
     - input
   * - ``--lib``
     - the Liberty of the run's corner, ``lib/whorlgen__$SIGNOFF_CORNER.lib``
   * - ``--deck``
     - the bench's deck, for its instances and nets
   * - ``--cells``
     - a netlist holding the cell's ``.subckt`` line, for its port order
   * - ``--log``
     - the run's log, ``$SIGNOFF_DIR/run.log``, for the stage figures
   * - ``--chain``
     - a chain, named by its input in any case (``a``, ``b``, ``c``, ``a0``, ``b1``), once for each chain
   * - ``--floor-ps``
     - the delay below which a percentage is taken of this value instead (50 ps)

The stages are found in the deck. Stage k of chain a is the cell that drives
net ``ak`` (``a0_k`` for chain a0, see Cells of three and four inputs), and
its chained input is the one input that is not tied to VGND, VPWR or ground.
That input must be the pin that names the chain, in every stage from stage 0
on, so a deck whose chain a0 runs through A1 fails with the stage named. The
other inputs give the side state, whatever their number, and the timing group
read is the one whose ``when`` holds in it. Stages 1 to the last stage whose
output drives another cell are measured. The output edge follows from the
Liberty function in the side state, starting from the source's rise on the
first edge, and must agree with the ``timing_sense`` of the timing group read.

The command prints one line ``name = number`` for each of the figures below,
which signoff adds to the bench's figures.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``a1_load_ff`` to ``b4_load_ff``
     - fF
     - load of the stage from Liberty
   * - ``a1_first_liberty_ps`` to ``b4_second_liberty_ps``
     - ps
     - Liberty delay of the stage at its slew and load
   * - ``a1_first_excess_pct`` to ``b4_second_excess_pct``
     - %
     - simulated delay less Liberty's
   * - ``a_liberty_excess_pct``, ``b_liberty_excess_pct``
     - %
     - the greatest excess of any stage of the chain
   * - ``a_liberty_shortfall_pct``, ``b_liberty_shortfall_pct``
     - %
     - the greatest excess of Liberty's delay over the simulated one

Every percentage is taken of the Liberty delay, or of 50 ps where that is
less, so that a limit of 10 % is the rule's 10 % or 5 ps.

The corner of the run is read from the log: signoff gives the deck the title
``* run at tt, 1.8 V, 25 C``, which ngspice prints as its ``Circuit:`` line,
and every ``Doing analysis at TEMP =`` line of ngspice must give the same
temperature. The Liberty file must be at that corner by its nom_voltage,
nom_temperature and default operating conditions, so the ss library given
for a tt run fails with the file and both corners.

The command exits non-zero, and signoff voids the run, on a log that names no
corner or a corner of another Liberty file, on a figure that is missing,
printed twice or not a number, on a stage delay that is not above zero (a
broken measurement, named by its stage), on a Liberty file that can't be read,
on a stage with no timing group whose ``when`` holds or with two, on a missing
table, on a slew or load outside the table's range, and on a stage chained
through another pin than the one that names its chain. It never
extrapolates. The cases views.corner.stagebound_* and
views.stagebound.negative_delay of ``tests/views.cmake`` run it on logs of
the xor2_1 chain with the committed libraries. The cases
views.stagebound.xor3_chain.* and views.stagebound.eq2_chain.* run it on the
lines that it reads of the logs of the runs below (Schematic runs of xor3_1
and eq2_1), with the case libraries of those cells (Verilog models and
datasheets, section Tests of three and four inputs), and views.stagebound.eq2_chain.no_net
shows that a chain a finds no net ``a0`` in the eq2_1 deck. The unit tests
take a chain through the third input of a cell of three, reading the group of
each of its four side states, and a chain through one input of a cell of four
(Stagebound.ChainThroughAThirdInput, Stagebound.ChainThroughOneInputOfFour),
and refuse a chain that runs through another pin than its name.

Results
~~~~~~~

The figures come from ``signoff run signoff/whorlgen.toml --only spec -v`` and
from the ``signoff sim`` runs of Results (signoff 1.6c, ngspice-45), on the
layouts and the Liberty files of commit e4b7b67. The figures of single stages
below are printed by the ``post`` script of the ``signoff sim`` runs.

.. list-table::
   :header-rows: 1

   * - figure, %
     - xor2_1, tt
     - xor2_1, ss
     - xnor2_1, tt
     - xnor2_1, ss
   * - greatest excess through A
     - 8.28
     - 6.38
     - 4.83
     - 5.97
   * - greatest shortfall through A
     - 2.06
     - 1.64
     - 6.53
     - 6.46
   * - greatest excess through B
     - 2.28
     - 4.61
     - 3.27
     - 3.86
   * - greatest shortfall through B
     - 0.79
     - 1.90
     - 2.27
     - 2.72

Every row is met, so the bound is kept at 10 % or 5 ps. The largest excess is
stage 4 of the xor2_1 chain through A rising into the fan-out of four at tt
(315.8 ps against Liberty's 291.6 ps, at an input slew of 44.2 ps and
16.0 fF). The largest shortfall is stage 4 of the xnor2_1 chain through A
falling on the source's fall at tt (129.1 ps against 138.1 ps). Every Liberty
delay read is above 50 ps, so the floor did not apply.

Two planted faults show that the rows act. With every cell_rise and cell_fall
of xor2_1 scaled to 0.85 in a copy of both Liberty files of commit e4b7b67,
``whorl stagebound`` on the logs of the ``signoff sim`` runs gives a greatest
excess of 25.1 to 27.4 % through A and 20.3 to 23.1 % through B, and all four
xor2_1 Liberty rows fail at both corners. With ``--lib`` naming a file that
does not exist, the post script exits with ``cannot open``, and every row of
the xnor2_1 bench fails as a run with no value.

Schematic runs of xor3_1 and eq2_1
----------------------------------

The rows of xor3_1 and eq2_1 run at sign-off on the extracted layouts. Before
the layouts were drawn, both decks were run in plain ngspice on the cells'
schematics, as netlists without parasitics (``tests/cases/charz/xor3_1.spice``
and ``eq2_1.spice``), by ``tests/cases/benches/run_chain.sh BENCH NETLIST
CORNER RUN``. The script puts the title, models, temperature and supply that
signoff gives a run in place of the deck's title line. Each log was then read
by ``whorl stagebound`` against a library of both cells characterised from the
same netlists on the full grid. The decks are those of commit 57fc7cc, the
characterisation that of commit 3b5f2ee, ngspice-45.

.. list-table::
   :header-rows: 1

   * - figure
     - xor3_1, tt
     - xor3_1, ss
     - eq2_1, tt
     - eq2_1, ss
   * - stage delay through A or A0, ps
     - 202.4
     - 292.9
     - 160.9
     - 231.1
   * - stage delay through B or A1, ps
     - 213.0
     - 307.9
     - 152.6
     - 219.0
   * - stage delay through C or B0, ps
     - 125.7
     - 180.8
     - 170.5
     - 244.9
   * - stage delay through B1, ps
     -
     -
     - 162.4
     - 233.0
   * - highest low level, %
     - -0.44
     - -0.34
     - -2.10
     - -2.11
   * - lowest high level, %
     - 101.01
     - 101.26
     - 101.34
     - 101.51
   * - greatest excess over Liberty, %
     - 8.17 (a)
     - 5.93 (a)
     - 9.32 (a1)
     - 7.56 (a1)
   * - greatest shortfall against Liberty, %
     - 1.92 (a)
     - 2.13 (c)
     - 2.73 (a0)
     - 2.56 (a0)

On the schematics every row of both cells is met. The slowest stage is stage
4 rising into the fan-out of four, in the chain through B of xor3_1 (378.6 ps
at tt and 509.7 ps at ss) and through B0 of eq2_1 (327.9 ps and 438.1 ps).
The largest excess is stage 4 of the eq2_1 chain through A1 rising at tt
(306.6 ps against Liberty's 280.5 ps, at an input slew of 27.8 ps and
12.7 fF). At tt the excess passes 8 % only on that rise of stage 4 into the
fan-out, in the chains through A of xor3_1 and through A0 and A1 of eq2_1,
as it does in the xor2_1 chain through A. The layouts add the wiring's
capacitance, so these figures are no sign-off result.
The eq2_1 netlist of these runs is the schematic of its topology (b), the NOR
of two XOR stages, which the complex gate (c) replaced before the layout was
drawn (see the eq2_1 datasheet).

Sign-off of xor3_1 and eq2_1
----------------------------

``signoff run signoff/whorlgen.toml`` on commit eb3cde9, on signoff's
extraction of the drawn layouts, meets every row of both cells. The Liberty
is that of the same commit, with each pin's capacitance the largest over its
side states.

.. list-table::
   :header-rows: 1

   * - figure
     - xor3_1, tt
     - xor3_1, ss
     - eq2_1, tt
     - eq2_1, ss
   * - stage delay through A or A0, ps
     - 304.1
     - 448.1
     - 291.5
     - 431.6
   * - stage delay through B or A1, ps
     - 298.6
     - 440.1
     - 243.8
     - 361.7
   * - stage delay through C or B0, ps
     - 184.1
     - 270.0
     - 268.1
     - 399.0
   * - stage delay through B1, ps
     -
     -
     - 248.8
     - 368.1
   * - greatest excess over Liberty, %
     - 5.01 (a)
     - 4.04 (c)
     - 2.97 (a0)
     - 4.25 (b1)
   * - greatest shortfall against Liberty, %
     - 1.54 (a)
     - 3.13 (c)
     - 8.00 (b0)
     - 7.64 (b1)

The swing rows hold within 1 % of each rail. With the pin capacitance averaged
over side states, as the library was first characterised, stage 4 of the eq2_1
chain through B1 at tt took 10.4 % longer than Liberty gave (commit 007c9f1),
because its four B1 loads sit in a heavier side state than the mean. Taking the
largest over side states moved that excess to 3.3 % and the greatest shortfall
to 8.0 %.

eq2_1's output is named EQ, and signoff's logic and arcs decks read it as
``v(eq)``, which ngspice parses as its comparison operator, so both runs of
eq2_1 stop (the rows ``whorlgen:logic:eq2_1/*`` and ``whorlgen:arcs:eq2_1/*``
on ``signoff/pending``). ``benches/eq2_logic.sp`` stands in for the logic
check. It steps the four inputs through all 16 states, 10 ns each, names the
output node ``out``, and prints how many states end within 10 % of VPWR of the
function (``right_states``, at least 16) and how many do not (``wrong_states``,
at most 0). The chain rows above hold every stage to Liberty's delay at its
slew and load for an edge 4 ns after the last one. They do not stand in for the
arcs check: after a longer rest eq2_1's delays at light loads are more than 5 %
longer than its tables, so eq2_1's Liberty fails that row.

