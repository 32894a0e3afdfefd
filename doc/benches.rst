Chain benches
=============

signoff's logic and arcs checks drive each cell from ideal sources. The chain
benches drive cells from cells of their own kind instead, so that a cell whose
input loads its driver through a switch, or whose output does not restore,
shows it in the stage delay and the swing. ``benches/xor2_chain.sp`` chains
xor2_1 and ``benches/xnor2_chain.sp`` is the same deck with xnor2_1. Each deck
holds two chains, one through input A and one through input B, fed from one
ramp source (0 to VPWR in 0.1 ns, rising at 0.5 ns and falling at 4.5 ns).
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

The stage figures have no row. They are kept for the comparison with Liberty.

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

The swing rows have both limits because a low level that undershoots the rail
is negative, and a lone upper limit met only by a negative value fails.

Note that ``signoff sim --corner`` prints every row at the chosen corner, so a
run at ss_100C_1v60 shows the 250 ps row as missed. ``signoff run`` judges each
delay row at its own corner only.

Results
-------

The figures come from ``signoff sim`` of each bench at each corner with the
rows above (signoff 1.6c, ngspice-45), on signoff's extraction of
``build/gds/xor2_1.gds`` and ``build/gds/xnor2_1.gds``.

.. list-table::
   :header-rows: 1

   * - figure
     - xor2_1, tt
     - xor2_1, ss
     - xnor2_1, tt
     - xnor2_1, ss
   * - stage delay through A, ps
     - 167.7
     - 246.1
     - 144.5
     - 216.0
   * - stage delay through B, ps
     - 183.3
     - 268.7
     - 161.5
     - 239.5
   * - highest low level, %
     - -0.86
     - -0.48
     - -0.84
     - -0.78
   * - lowest high level, %
     - 100.83
     - 100.92
     - 100.00
     - 100.00

Every row is met. The slowest stage is stage 4 rising into the fan-out of four
in the chain through B (xor2_1 349.8 ps at tt and 461.0 ps at ss, xnor2_1
357.2 ps and 472.4 ps). Chains through B are 9 to 12 % slower than through A
in both cells.

Two planted faults show that the figures move. A 65 kOhm resistor from stage
2's output to ground lowers ``high_pct`` of the xor2_1 deck to 87.9 % at tt,
past the row. Tying stage 3's side input to the wrong rail makes its output
move the wrong way, and the run is void.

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
     - 0.80 fF
     - the Cw entries of net A in the extracted netlist
   * - stage output
     - 2.09 fF
     - drain junctions (1.57 fF at zero bias, taken at 0.75 of that for the reverse bias), overlap 0.37 fF, wires 0.55 fF
   * - load, fan-out of four
     - 22.8 fF
     - four A pins and the stage output
   * - R of one pfet, 0.84 um
     - 9.43 kOhm
     - mean of V/I at a drain voltage of 1.8 V (156.6 uA) and 0.9 V (122.2 uA), from a DC run of one device at tt with its gate at the rail
   * - R of one nfet, 0.64 um
     - 4.84 kOhm
     - the same (290.8 uA and 258.2 uA)

With 0.69 RC and two devices in each stack, the rise is estimated at 297 ps
and the fall at 152 ps. The bench gives 318.5 ps (input slew 45 ps) and
169.0 ps (input slew 132 ps), within 7 % and 11 %. A swapped edge would turn
the 2:1 ratio of rise to fall around, and a fan-out of one in place of four
would put the estimate three times lower. The gate term takes Cox W L in
full, which is an upper bound. The characterised capacitance of pin A at tt is
4.04 fF, a quarter below the estimate, and with it the estimates are 237 ps
and 122 ps. The bench is therefore 7 to 34 % slower than the estimates of the
rise and 11 to 39 % slower than those of the fall, well inside a factor of 2.
A stack is slower than twice one device, because the device nearer the output
has its source off the rail.

Delay against Liberty
---------------------

A bound on the stage delay alone can pass while Liberty is wrong, because the
chain's delay is never compared with the table that STA reads. Every stage of
every chain is therefore compared with Liberty at both corners, and the rule
is this. For stage k, the input slew is ``ak_first_slew_ps`` (or its second,
B or xnor2_1 counterpart) and the load is the sum of the Liberty capacitances
of the pins that the stage drives (one pin for stages 1 to 3, four for stage
4), taking rise_capacitance on a rising output and fall_capacitance on a
falling one. The Liberty delay is read from the table of the chained input to the
output, for the output edge of the bench and the side state of the stage
(its own timing group where Liberty has one for that state, else the slowest
state's table), by bilinear interpolation between the grid points. The
simulated delay must not exceed that Liberty delay by more than 10 % or 5 ps,
whichever is greater. Where the timing group is the stage's own side state,
the Liberty delay must not exceed the simulated one by more than the same
margin either. The margin is wider than the arcs check's 5 % or 2 ps because
a driven edge is not a straight ramp.

No step makes this comparison yet, and it stands on the pending list as
``plan:review:bench_against_liberty``.
