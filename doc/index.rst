whorlgen
========

whorlgen is a library of area-first XOR, XNOR, parity and compare standard
cells for SKY130, drawn on the sky130_fd_sc_hs template (3.33 um rows, 0.48 um
sites) so that its cells abut the kit's cells and route in one block with
them. Each cell is drawn as a stick file and a CDL schematic. The project's
tool ``whorl`` compacts the stick file under the rule table, writes the GDS,
the Magic layout and the LEF abstract, and checks, extracts and characterises
the result. The machine's ``signoff`` command signs the library off.

.. toctree::
   :maxdepth: 1

   library
   whorl
   stick
   rules
   geom
   lef
   check
   extract
   charz
   kit
   views
   benches
   ci
   block
   stream
   design_review
