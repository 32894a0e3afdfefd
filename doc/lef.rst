LEF abstract
============

``whorl lef`` writes the abstract of one cell from its GDS, its stick file and the rule table::

   whorl lef --rules rules/sky130_hs.rules --stick cells/xor2_1/xor2_1.stick \
             --gds build/gds/xor2_1.gds --out build/views/xor2_1/xor2_1.lef

The macro has the form of the sky130hs platform's merged LEF. It is CLASS CORE on SITE unit with SYMMETRY X Y, its origin is at 0 0, and its SIZE is the prBoundary (236/0) box of the layout. The first line of the file is a comment holding the command that wrote it, and the output depends on nothing else, so a rebuilt abstract is identical byte for byte to the committed one.

Pins
----

Pins are written in the order of the stick file's ports, which is the kit's order.

.. list-table::
   :header-rows: 1

   * - port
     - DIRECTION
     - USE
     - PORT
   * - each input
     - INPUT
     - SIGNAL
     - li1 of its net
   * - the output of the function
     - OUTPUT
     - SIGNAL
     - li1 of its net
   * - VGND
     - INOUT
     - GROUND
     - met1 of its net (the rail)
   * - VPWR
     - INOUT
     - POWER
     - met1 of its net (the rail)
   * - VNB
     - INOUT
     - GROUND
     - none
   * - VPB
     - INOUT
     - POWER
     - none

A signal pin is found from its label on li1 (67/5 or 67/16). Its PORT is every li1 shape that reaches the label point through touching li1, merged and cut into horizontal slabs that do not overlap. The pin must cover at least one track crossing, which is a square of the li1 width (0.17 um) centred on x = 0.24 + 0.48 k, y = 0.185 + 0.37 k. A rail pin is found from its label on met1 or li1 and holds the met1 that li1, mcon and met1 connect to it. It must cover the template's rail over the whole width.

VPB and VNB are written without a PORT. The sign-off's lef check accepts a body pin with no shape when it has USE POWER or GROUND, and OpenROAD reads such a pin as an ordinary terminal, so the flow's global connections to VPB and VNB still apply. OpenDB warns twice for each instance (``[WARNING ODB-0034] Can not find physical location of iterm u1/VPB``) because the pin has no shape. No shape can be given without a change to the layout, as the section Body pins below shows.

Antenna data
------------

Each input carries ANTENNAGATEAREA and the output carries ANTENNADIFFAREA, written ahead of DIRECTION in um² with six decimals, in the platform's form::

   PIN A
     ANTENNAGATEAREA  0.444000 ;
     DIRECTION INPUT ;

The rails and the body pins carry neither. Both figures are measured on the layout with the extractor (see Extractor), whose nets run through poly, diffusion, licon, li1, mcon and met1.

.. list-table::
   :header-rows: 1

   * - keyword
     - pin
     - area
   * - ANTENNAGATEAREA
     - each input
     - poly over diffusion (the channel) of every device whose gate is on the input's net
   * - ANTENNADIFFAREA
     - the output
     - every diffusion piece (diffusion less poly) on the output's net, which is each drain or source region that a contact of the output reaches, counted once where two devices share it

The command fails when an input gates no device, when the output touches no diffusion, and when two ports are one net through poly, diffusion and licon.

The figures of the four cells, written by ``whorl lef`` at commit 5c4597a on the layouts that ``make build/gds/CELL.gds`` compacts, are given below beside a hand calculation from the CDL and the figure of the kit's cell of the same name. Every input gates two pfets of W 0.84 um and two nfets of W 0.64 um, all of L 0.15 um, so its hand figure is 2 × 0.84 × 0.15 + 2 × 0.64 × 0.15 = 0.444 um². The output's hand figure is the sum of W times the drawn length of each drain region on the output. The lengths are the x extents of the diffusion pieces that hold a contact of the output, as ``$PYTHON_EXE tests/tools/diffusion_pieces.py build/gds/CELL.gds`` lists them at that commit. Because W, L and every drawn length are whole nanometres, the measured and hand figures must agree exactly, and they do.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - written (um²)
     - hand calculation (um²)
     - kit's cell (um²)
   * - xor2_1
     - A, B
     - 0.444
     - 0.444
     - 0.512
   * - xor2_1
     - X
     - 0.7436
     - 0.84 × 0.39 (MPAOI3) + 0.64 × 0.26 (MNAOI1) + 0.64 × 0.39 (MNAOI3) = 0.7436
     - 0.6972
   * - xnor2_1
     - A, B
     - 0.444
     - 0.444
     - 0.501
   * - xnor2_1
     - Y
     - 0.7956
     - 0.84 × 0.26 (MPOAI1) + 0.84 × 0.39 (MPOAI3) + 0.64 × 0.39 (MNOAI3) = 0.7956
     - 0.6998
   * - xor3_1
     - A, B, C
     - 0.444
     - 0.444
     - 0.246, 0.693, 0.381
   * - xor3_1
     - X
     - 0.7436
     - 0.84 × 0.39 (MPAOI6) + 0.64 × 0.26 (MNAOI4) + 0.64 × 0.39 (MNAOI6) = 0.7436
     - 0.5413
   * - eq2_1
     - A0, A1, B0, B1
     - 0.444
     - 0.444
     - no kit cell
   * - eq2_1
     - EQ
     - 1.1144
     - 0.84 × 0.90 (MPOUT5 and MPOUT6) + 0.64 × 0.28 (MNOUT1 and MNOUT2) + 0.64 × 0.28 (MNOUT4 and MNOUT5) = 1.1144
     - no kit cell

The unit tests ``LefAntennaCells.*`` of ``tests/unit/lef_test.cpp`` compact the four cells afresh and compare each input's figure with the sum of W × L that they read from the CDL, and the output's with the drain lengths of this table and the W of the CDL.

Body pins
---------

A PORT for VPB and VNB was sought on a copy of the project at commit ebe41ac, with the antenna data above. Each candidate was written into the LEF of xor2_1 (the GDS of the last candidate was changed as well), and ``signoff run signoff/whorlgen.toml --only lef,lvs,drc`` was run on it. Every candidate left lvs and drc passing. OpenDB was asked for the location of each terminal of one instance after reading the technology LEF and the candidate.

.. list-table::
   :header-rows: 1

   * - candidate
     - shapes of VPB and VNB
     - lef check
     - OpenDB
   * - the wells
     - nwell over the nwell pin (0 3.085 3.36 3.33), pwell over the pwell pin (0 0 3.36 0.245)
     - passes, and passes as well with the two rectangles swapped, so the check does not judge these layers
     - ``[WARNING ODB-0176] error: undefined layer (nwell) referenced``, the pins get no shape and ODB-0034 stays
   * - the kit's squares
     - met1 0.25 um square at the left end of each rail
     - ``PIN VNB is off its net's met1 at (0.125, 0.125); PIN VPB is off its net's met1 at (0.125, 3.205)``
     - reads them
   * - a second port on the rail
     - the whole met1 rail
     - ``PIN VNB is off its net's met1 at (1.68, 0); PIN VPB is off its net's met1 at (1.68, 3.33)``
     - reads them
   * - li1 over the well
     - li1 where the layout has none
     - ``PIN VNB is off its net's li1 at (0.47, 0.24); PIN VPB is off its net's li1 at (0.65, 2.35)``
     - not asked
   * - met1 over the well
     - met1 where the layout has none
     - ``PIN VNB is off its net's met1 at (0.65, 0.65); PIN VPB is off its net's met1 at (0.65, 2.15)``
     - not asked
   * - taps in one more site
     - li1 over an n-tap and over a p-tap, drawn as in the kit's tapvpwrvgnd_1 but apart from the rails, in a ninth site
     - passes; with the two li1 rectangles swapped it fails with ``PIN VNB is off its net's li1 at (3.6, 2.64)``
     - reads them, no warning

The technology LEF has no nwell or pwell layer, so a well shape is lost in OpenDB. A shape on li1 or met1 passes only where the layout holds metal of the body net, and the present cells hold none, because the body nets are reached through the kit's tap cells. The last candidate shows the way and its price: a tap of each kind inside the cell makes the cell one site wider, which takes xnor2_1 to 8 sites, 4.22 um with the nwell overhang, beyond the 3.74 um of its width row. The breaks in the diffusion rows of the four cells are at most 0.30 um wide, where a tap needs 0.17 um and 0.27 um to the diffusion on each side. A tap in the band between the rows was not tried, and it too would be a change of the compactor. The LEF therefore keeps its body pins without a PORT.

Obstructions
------------

OBS holds every li1 shape that is in no signal pin (the li1 rails among them) and every mcon, as the platform writes them. Any met1 outside the two rails is written under OBS as well. Every li1 shape therefore lies in exactly one PIN or in OBS. All rectangles are in um with six decimals.

Errors
------

The command fails, and leaves any earlier output as it was, when

- an input file is missing or garbled,
- the layout has no prBoundary, or its outline is not a whole number of sites by one row,
- a port has no label, a label lies on no shape of its layer, or a signal port has no label on li1,
- a signal pin covers no track crossing,
- two ports are joined through li1, mcon and met1,
- a rail's met1 falls short of the template's rail,
- an input gates no device, or the output touches no diffusion,
- two ports are joined through poly, diffusion and licon.
