Design review
=============

Thirteen findings on the plan were made before any cell was drawn, a
second reading of the plan added five cases, and later findings are numbered
on from 14. This table is the project's
own record of each: the failing case, how serious it is, what was done about
it, and the test or run that covers it. Where nothing covers a finding yet,
the row names its entry on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - No npc in the template: poly contacts of xor2_1 pass the precheck, drc
       and extraction but are open in the sign-off's lvs, and the .mag read-back
       differs on npc and nsdm.
     - high
     - The template carries the npc band (y 1.265 to 1.73 um) over the whole
       width, the compactor places every poly contact inside it with the
       rule's enclosure, and the .mag writer records the npc and implant bands
       as mask hints.
     - signoff lvs of xor2_1 and xnor2_1; the ctest cases
       ``geom.xor2_1.mag_readback`` and ``geom.xnor2_1.mag_readback`` (Magic
       reads the .mag, writes GDS, and the XOR with the core's GDS is empty on
       every drawn layer, npc and implants included)
   * - 2
     - The n strip started at y 0.19 um, so poly of a flipped row came 0.12 um
       from its neighbour's, and a first diffusion column sat 0.155 um from a
       kit tap.
     - high
     - Edge margins of half of each layer's spacing rule on all four sides
       (poly 0.105, diffusion 0.135, li1 0.085 um), n strip from y 0.235 um.
     - signoff abutment (every pair and flip, with the kit's nand2_1, dfxtp_1
       and fill_1); the margin cases of ``tests/unit/compact_test.cpp``
   * - 3
     - The rule table's source, sky130A_mr.drc, lacks the front-end rules
       (licon.11 among them, 0.05 um for standard-cell gates in Magic's
       technology file).
     - medium
     - ``tools/rules_gen.py`` reads the front-end rules from Magic's technology
       file in their standard-cell variants and the back-end rules from both
       decks, stops where the two disagree, and writes each value with its
       rule name and source.
     - the ctest cases ``rules_current`` and ``rules_check`` and the damaged-kit
       cases ``rules_kit_*``; signoff drc (KLayout and Magic) of both cells
   * - 4
     - Views written straight into their committed paths leave [[rebuilt]]
       nothing to compare, so a stale commit passes.
     - high
     - Every view is built under ``build/views``; ``make views`` copies it into
       ``cells/CELL/`` and is run before a commit, never by ``make`` or CI (see
       case 1 of the second review).
     - signoff rebuilt (the .lef and .mag of both cells)
   * - 5
     - The flow's 6_final.gds lacked 702 wire and via shapes.
     - high
     - Each block's GDS is streamed again from its final database, and a block
       step fails unless gds/wires is empty.
     - not built yet: ``plan:study:hamcmp`` and ``plan:study:proof_block``
   * - 6
     - A precheck that shrinks by half a rule and grows back reports every
       minimum shape and squares corners.
     - high
     - Edge-to-edge measurement with Euclidean corners; a shape at the rule
       passes.
     - the GoogleTest cases ``CheckWidth.*``, ``CheckSpace.*`` (corner to
       corner among them) and ``CheckEnclosure.*`` at each rule and one grid
       step either side; the lambda inverter's 0-error case
       ``check.lambda.inverter`` and its three edits ``check.lambda.*``;
       ``check.cells.xor2_1`` and ``check.cells.xnor2_1`` (0 errors, as the
       sign-off's drc)
   * - 7
     - A failed measure in a .control loop leaves a stale value and exits 0.
     - medium
     - One printed line for every table point; the reader fails on a failed
       measure, an error line or a missing point.
     - ``CharzReader.*`` (a garbled value, a missing point, a failed measure,
       an error line each fail) and ``charz.short_window``: at 1.5 ns and
       63.6 fF a window cut to 0.02 of its length makes ``whorl char`` fail
   * - 8
     - The routed block held kit cells, so routed lvs could never run.
     - high
     - [routed] is a proof block over the library's cells with the kit's tap
       and fill alone.
     - not built yet: ``whorlgen:routed`` and ``plan:study:proof_block``
   * - 9
     - Faults planted as patches with no build never turn a check from pass to
       fail, and the li1 gap can't be a stick patch.
     - high
     - Each fault's build makes only that cell's GDS; contacts are explicit in
       stick files; the li1 gap is ``tests/faults/xor2_li1_gap.py``, which
       narrows one li1 gap of the built xor2_1 to 0.16 um.
     - signoff faults: ``xor2_li1_gap`` fails drc of xor2_1,
       ``precheck_li1_gap`` makes ``whorl check`` say li.3, and
       ``extract_open`` (``tests/faults/xnor2_contact_n12.patch``, built by
       ``make build/gds/xnor2_1.gds``) makes the comparison report an open on
       Y; the ctest cases ``check.fault.xor2_li1_gap``,
       ``extract.fault.xnor2_1_contact_n_12`` and
       ``extract.fault.*_every_contact``; the xor3_1 licon fault and its ctest
       case wait for xor3_1 (``plan:fault:xor3_inner_licon``)
   * - 10
     - Characterisation on 2 cores overruns the CI budget.
     - high
     - A budget for each stage on 2 cores, timed under ``taskset -c 0,1`` at
       each issue that adds a stage.
     - the manual's chapter Continuous integration, section Times on 2
       cores; the later stages are on ``plan:ci:time``
   * - 11
     - Moving pin columns onto tracks makes xnor2_1 8 sites against the kit's 7.
     - medium
     - Columns are never moved to a track; a pin's li1 is extended to the
       nearest crossing; p and n rows are compacted separately.
     - the compactor's report (``build/compact/CELL.rpt``, sites beside the
       least the columns need) on commit e4b7b67: xnor2_1 compacts to 7 sites
       (3.29 um with its pin extensions), the kit's width, and xor2_1 to 7
       sites (3.29 um), one less than the kit's; the width rows of signoff's
       spec check
   * - 12
     - Targets for eq2_1, par4_1 and cmpgt_1 were sums of kit cells.
     - medium
     - One nearest kit cell each, in the locked width rows.
     - the locked width rows in ``signoff/whorlgen.limits.toml``, judged by
       signoff's spec check (see finding 14)
   * - 13
     - A transmission-gate cell with no restoring stage passes logic and arcs
       from ideal sources while its delay in a chain differs from Liberty.
     - medium
     - Chain benches with [[spec]] rows at tt and ss.
     - signoff spec on ``benches/xor2_chain.sp`` and ``benches/xnor2_chain.sp``
       (swing and mean stage delay through A and through B, at tt and ss)

Second review
-------------

The five cases were found by reading the plan. Each is kept here where it held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - fix
     - state
   * - 1
     - ``make`` copied the built views over the committed ones before
       [[rebuilt]] compared them, so a stale commit always passed.
     - ``make views`` is left out of ``make`` and of CI. The block flows will
       read ``build/views``.
     - fixed: signoff rebuilt compares the files as checked out
   * - 2
     - Liberty that keeps only the slowest side state gives STA an optimistic
       minimum delay and hides hold violations.
     - Characterisation writes one timing group for each sensitising side
       state, with its ``when`` condition and its own sense.
     - holds, shown by ``benches/side_states.sh`` on the sign-off's extracted
       netlists of commit e4b7b67 at tt (1.8 V, 25 C, 0.1 ns ramp, 5 fF): the
       two side states of xor2_1's A-to-X fall take 142.8 and 75.3 ps, and
       every table of xnor2_1 differs by 1.32 to 1.56 times (an RC estimate of
       the 75.3 ps edge, two stacked 0.64 um nfets into about 7 fF, gives
       67 ps); fixed:
       ``whorl liberty`` writes one timing group for each sensitising side
       state with its ``when`` and sense, and a default group of the slowest
       side state of each sense; in ``lib/whorlgen__tt_025C_1v80.lib`` of
       commit e4b7b67 the A-to-X fall of xor2_1 at 0.1317 ns and 8 fF takes
       182 ps with B low and 118 ps with B high
   * - 3
     - A chain bench that bounds the stage delay by a fixed limit can't show
       that Liberty is wrong, and the plan does not say which input is chained.
     - Every cell is chained through each input in turn, and the difference
       between the simulated stage delay and Liberty's delay at that stage's
       slew and load is bounded at both corners.
     - fixed: the chain benches run through A and through B, and
       ``whorl stagebound``, their post script, compares every stage with
       Liberty's delay at the stage's slew and load; the rows
       ``*_liberty_excess`` and ``*_liberty_shortfall`` hold both ways within
       10 % (or 5 ps) at tt and ss, worst 8.3 % on xor2_1 through A at tt
       (``signoff run signoff/whorlgen.toml --only spec -v`` on commit
       e4b7b67, Chain benches, section Delay against Liberty)
   * - 4
     - No step compares energy with the kit, nor each cell's delay.
     - Each datasheet gives delay and energy beside the nearest kit cell from
       both Liberty files at one slew and load; the block report adds power at
       equal input activity.
     - partly: each datasheet gives delay, transition and switching energy
       beside the nearest kit cell at the same slew and load from the kit's tt
       Liberty (the platform has no ss Liberty of the kit); power in the block
       report waits for the blocks (``plan:review:energy_comparison``)
   * - 5
     - Energy of an input edge that leaves the output held is never measured.
     - Each input's edges are also run in the side states where the output
       holds, over input slew, and written as internal power on the input pin
       with its ``when`` condition.
     - fixed in ``whorl char`` and ``whorl liberty``, which run such edges over
       input slew and write them as internal power on the input pin with its
       ``when`` (the test cell nand2_1 of ``charz.nand2_1``); every input edge
       of xor2_1 and xnor2_1 moves the output, so they have none

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - The width rows were set at the kit cell's sites times 0.48 um, while
       signoff's width_um is the bounding box of the GDS, which takes in the
       template's nwell overhang of 0.19 um on each side. No 7-site cell,
       the kit's own sky130_fd_sc_hs__xnor2_1 included (3.74 um read that
       way), could meet xnor2_1's row of 3.36 um, and the pending list
       carried a 'tool:' row that blamed the command for the limit.
     - medium
     - The lock was reissued with each width row at the nearest kit cell's
       bounding box (sites times 0.48 um plus 0.38 um) and copied into
       ``signoff/whorlgen.limits.toml``. The requirement is unchanged: no
       cell is wider than its nearest kit cell. The 'tool:' row was removed.
     - the width rows of signoff's spec check
   * - 15
     - The flow's GDS put every wire on the wrong layers (met1 on 3/0,
       nothing on 68/20), because the platform's KLayout tech file uses
       option names that KLayout 0.30 no longer reads; renaming them moves
       the ordinary nets, but the power grid stays on the wrong layers, since
       the file has no special-routing option. The routed check has no item
       for missing wires, so a wire-less GDS could pass its DRC.
     - high
     - ``block/stream/tech.py`` writes a tech file from the platform's own
       with the options renamed and special routing added, reads it back
       through KLayout and fails on any difference; ``make block`` streams
       the proof block with it and counts the shapes of every routing and
       via layer, ordinary and special nets apart, against the database.
     - the shape count of ``make block`` (``block/stream/count.py``) and its
       ctest cases in ``tests/stream.cmake``; the routed check's LVS of the
       proof block, which failed on the flow's own GDS and passes on the
       streamed one
   * - 16
     - The datasheets set our figures beside the kit's Liberty alone, and the
       plan extracted the kit's cell "with the same commands as ours", but
       ``signoff extract`` refuses a kit cell ("the schematic of
       sky130_fd_sc_hs__xor2_1 has no .subckt"), and copying its Magic
       script would copy the sign-off. The platform has no ss Liberty of
       the kit.
     - medium
     - One Magic script of the project's own (``kit/extract.tcl``) extracts
       both cells with the same parasitics for the comparison deck alone; it
       is compared once with ``signoff extract`` on xor2_1. The kit's Liberty
       figure is given at tt only.
     - the ctest cases of ``tests/kit.cmake`` (every net's capacitance and
       one delay of xor2_1 against ``signoff extract``, equal to the printed
       digit at commit 8c0cc84); the datasheet tests that a missing kit tt
       Liberty fails
   * - 17
     - The kit's Liberty misstates the kit cell's own energy and leakage. A
       simulation of the kit's cells extracted from the platform GDS gave
       Liberty energies 6 to 52 % above the simulation, 2.08 times on one
       edge (xor2_1, A with B at 1), and Liberty leakage 4 to 27 times below
       it, so the datasheets' ratios against the kit's Liberty were unfair to
       both sides. In the datasheets of commit 54ec549 the kit's Liberty
       energy of an output rise plus fall is 1.07 to 1.26 times its
       simulated figure on xor2_1 and xnor2_1, and its mean leakage is 4.2 to
       9.4 times below it on xor2_1, xnor2_1 and xor3_1.
     - medium
     - The kit's nearest cell is simulated beside ours in one deck at both
       corners (``whorl compare``), and the datasheets and the library page
       give the ratio of our simulated figure to the kit's simulated one,
       with the kit's Liberty figure beside it at tt.
     - the side-by-side decks of ``make views-built``; the ctest cases of
       ``tests/compare.cmake`` (our figure from the deck against our
       Liberty within 2 %, a kit energy against a hand estimate, and the
       reader's limits)
   * - 18
     - eq2_1's tables are timed one settling time after the opposite edge.
       After a longer rest its edges at 1 to 4 fF are over 5 % slower, which
       the eq2_chain rows do not show.
     - medium
     - open
     - ``whorlgen:arcs:eq2_1/*`` on ``signoff/pending``
