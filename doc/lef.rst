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

VPB and VNB are written without a PORT. The platform gives them a 0.25 um met1 square on the VPWR and VGND rails, but that metal belongs to another net, and the sign-off's lef check rejects a pin that lies off its own net's metal. The check accepts a body pin with no shape when it has USE POWER or GROUND, and OpenROAD reads such a pin as an ordinary terminal, so the flow's global connections to VPB and VNB still apply.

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
- a rail's met1 falls short of the template's rail.
