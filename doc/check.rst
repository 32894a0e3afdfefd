Precheck
========

``whorl check`` measures a layout against the width, spacing and enclosure
rules of a rule table before any EDA tool is started. Boost.Polygon merges
each layer, and every merged polygon is one shape, so shapes that touch or
overlap on a layer are connected and never spaced against each other. The
distances are measured between the edges of the merged shapes, with the
Euclidean distance between corners, as the kit's decks measure them. A shape
exactly at a rule passes. Shapes are never shrunk by half a rule and grown
back, because that removes every shape of exactly the minimum width and
squares the corners.

The checks that run are set by the technology of the rule table, from a small
table of checks in ``src/check/check.cpp`` (kind, layers, rule key). Each
violation is reported with the kit's rule name, the layers, the measured value
and a box. A cell's check runs in milliseconds.

Command
-------

.. code-block:: text

   whorl check --rules RULES (--gds GDS | --mag LAMBDA_CASE.mag) [--report FILE]

The report is printed and, with ``--report``, written to the file as well. It
holds one line for each violation and a last line ``N errors``, here for
xor2_1 of commit e4b7b67 with the li1 gap of ``tests/faults/xor2_li1_gap.py``::

   li.3 li1 measured 0.16 rule 0.17 um box 2.765 1.025 2.925 1.615
   1 errors

A line gives the rule, the layer (or the two layers, inner one first, joined
by a comma), the measured value, the rule's value, the unit and the box (x0 y0
x1 y1). A table in nm is reported in um, and an area in um2. A table in
lambda is reported in lambda.

=========  ===========================================================
exit code  meaning
=========  ===========================================================
0          no violation
1          one or more violations
2          a usage error, or a rule table or layout that is missing,
           garbled or empty, or a check that names an unknown layer
=========  ===========================================================

Measurement
-----------

Each merged shape is turned into its edges, each with its outward normal and
with each end marked as a convex or a concave corner. Two edges are measured
against each other only when their normals are opposite (width and spacing)
or equal (enclosure and extension).

.. list-table::
   :header-rows: 1

   * - kind
     - measured between
     - reported
   * - width
     - opposite edges of one shape that face each other across its inside
     - once for each shape, with its least width
   * - spacing
     - opposite edges that face each other across the outside, of two shapes
       or of one shape (a notch or a hole)
     - once for each pair of shapes, and once for a shape with a notch, with
       the least distance
   * - spacing of two layers
     - as spacing, between a shape of each layer. Shapes that overlap or abut
       are at 0, except for a check marked touching ok
     - once for each pair of shapes
   * - enclosure
     - an edge of the inner shape and an edge of the outer layer beyond it
       with the same normal
     - once for each inner shape, with its least enclosure
   * - enclosure in one direction
     - as enclosure, by projection only, for each side of the inner shape
     - once for each inner shape whose x sides or y sides do not both reach
       the rule, with the better of the two directions
   * - extension
     - the gate's edges where the crossing layer ends, and the edges of the
       extending layer beyond them
     - once for each gate, with its least extension
   * - size
     - the shape's sides
     - once for each shape that is not a square of the rule, with the side
       farthest from the rule
   * - area
     - the shape's area
     - once for each shape under the rule

Where the two edges overlap in projection, their distance is the gap between
their lines. Where they do not, it is the Euclidean distance between their
nearest ends, counted only between two convex corners (spacing), two concave
corners (width), or a convex corner of the inner shape and a concave corner of
the outer one (enclosure). So two li1 squares 0.13 um apart in x and in y are
0.184 um apart and legal under li.3 (0.17 um). All comparisons are made on
squared integer distances, so a value exactly at the rule compares exactly.

A spacing or width pair is not counted where another edge of the layers
involved lies between the two edges, because that edge is nearer to one of
them. The box of a violation covers every place where that shape or pair is
under the rule.

An inner shape that lies partly or wholly outside its enclosing layer is
reported with an enclosure of 0 and the box of the part outside. This covers a
contact with no metal over it.

"In one direction" follows the kit. Magic's ``directional`` surround and the
KLayout deck's check of "2 adjacent edges" both pass a contact whose enclosure
reaches the rule on both sides in x or on both sides in y, measured by
projection.

Derived layers
--------------

The checks name layers by the names below. A check that names any other layer
is refused.

.. list-table::
   :header-rows: 1

   * - sky130
     - scmos
     - shapes
   * - nwell, diff, poly, licon1, li1, mcon, met1, nsdm, psdm, npc
     - nwell, active, poly, contact, metal1, nselect, pselect
     - the drawn layer
   * - pdiff, ndiff
     - pactive, nactive
     - diffusion under psdm, under nsdm
   * - gate
     - gate
     - poly over diffusion
   * - poly_field
     -
     - poly off diffusion
   * - diff_contact
     - active_contact
     - every whole licon shape that overlaps diffusion
   * - poly_contact
     -
     - every whole licon shape that overlaps poly and no diffusion

A contact is classed by what it overlaps and kept whole, so that a contact
that hangs off its diffusion or poly is reported by the enclosure check rather
than cut down to the part that passes.

Checks of sky130
----------------

The sky130 table is ``rules/sky130_hs.rules`` (see the rule table). The checks
are the rules of the table that apply to a drawn cell without taps.

.. list-table::
   :header-rows: 1

   * - rule
     - kind
     - layers
     - key
   * - difftap.1, difftap.3
     - width, spacing
     - diff
     - diff_width, diff_space
   * - poly.1a, poly.2
     - width, spacing
     - poly
     - poly_width, poly_space
   * - poly.4
     - spacing, touching ok
     - poly_field, diff
     - poly_diff_space
   * - poly.8
     - extension
     - poly past the gate where diffusion ends
     - poly_gate_overhang
   * - poly.7
     - extension
     - diff past the gate where poly ends
     - diff_gate_overhang
   * - licon.1, licon.2
     - size, spacing
     - licon1
     - licon_size, licon_space
   * - licon.5a, licon.5c
     - enclosure, enclosure in one direction
     - diff_contact in diff
     - licon_diff_enclosure, licon_diff_enclosure_dir
   * - licon.8, licon.8a
     - enclosure, enclosure in one direction
     - poly_contact in poly
     - licon_poly_enclosure, licon_poly_enclosure_dir
   * - licon.11
     - spacing
     - diff_contact, gate
     - licon_gate_space
   * - licon.4
     - spacing
     - diff_contact, npc
     - licon_npc_space
   * - licon.14
     - spacing
     - poly_contact, diff
     - polycon_diff_space
   * - licon.9+psdm.5a
     - spacing
     - poly_contact, pdiff
     - polycon_pdiff_space
   * - licon.15
     - enclosure
     - poly_contact in npc
     - npc_licon_enclosure
   * - difftap.8
     - enclosure
     - pdiff in nwell
     - nwell_pdiff_enclosure
   * - difftap.9
     - spacing
     - ndiff, nwell
     - nwell_ndiff_space
   * - li.1, li.3, li.6
     - width, spacing, area
     - li1
     - li_width, li_space, li_min_area
   * - li.5
     - enclosure in one direction
     - licon1 in li1
     - li_licon_enclosure_dir
   * - ct.1, ct.2
     - size, spacing
     - mcon
     - mcon_size, mcon_space
   * - ct.4
     - enclosure
     - mcon in li1
     - li_mcon_enclosure
   * - m1.1, m1.2, m1.6
     - width, spacing, area
     - met1
     - met1_width, met1_space, met1_min_area
   * - m1.4, m1.5
     - enclosure, enclosure in one direction
     - mcon in met1
     - met1_mcon_enclosure, met1_mcon_enclosure_dir

The front-end values are the kit's standard-cell variants, which Magic applies
only inside areaid.sc. Every cell carries that marker, and a layout without it
is held by Magic to the general values (licon.11 is then 0.055 um).

Checks of scmos
---------------

The lambda table is ``rules/scmos_lambda.rules``. It holds the ten rules of
the MOSIS SCMOS set (revision 7.2, SCMOS column) that the reference document
"CMOS Layout, DRC and LVS" uses in its section "λ-based design rules", with
their rule numbers, in whole lambda.

.. list-table::
   :header-rows: 1

   * - rule
     - limits
     - kind
     - layers
     - value
   * - 2.1
     - active width
     - width
     - active
     - 3
   * - 2.3
     - source and drain active to the n-well edge
     - enclosure, spacing
     - pactive in nwell, nactive to nwell
     - 5
   * - 3.1
     - poly width
     - width
     - poly
     - 2
   * - 3.2
     - poly to poly spacing
     - spacing
     - poly
     - 2
   * - 3.3
     - gate extension past the active
     - extension
     - poly past the gate where active ends
     - 2
   * - 6.1
     - contact size, exactly 2 by 2
     - size
     - contact
     - 2
   * - 6.4
     - active contact to the gate
     - spacing
     - active_contact, gate
     - 2
   * - 7.1
     - metal1 width
     - width
     - metal1
     - 3
   * - 7.2
     - metal1 spacing
     - spacing
     - metal1
     - 3
   * - 7.3
     - metal1 overlap of a contact
     - enclosure
     - contact in metal1
     - 1

Rule tables of two technologies
-------------------------------

A rule table names its technology in a line ``technology NAME`` ahead of its
first section. A table without that line is sky130, so the generated table
needs none. The technology sets the keys that the table must hold and its
unit.

==========  ===========  ===================================================
technology  unit         required keys and values
==========  ===========  ===================================================
sky130      nm           the keys of ``Table::required_keys()``, every length
                         on the 5 nm grid, widths, spacings, areas and
                         extensions above 0, enclosures at 0 or above
scmos       lambda       the ten keys above, each a positive whole number
==========  ===========  ===================================================

An unknown technology, a second technology line and a technology line after a
section are refused with the file and line. ``Table::technology()`` and
``Table::unit()`` give the table's technology and unit, and
``Table::required_keys(TECHNOLOGY)`` its keys.

Lambda cases
------------

The cases of the reference document are Magic layouts in
``tests/cases/lambda``, drawn with one lambda as one unit. ``read_mag``
(``src/geom/mag_read.cpp``) reads them into the geometry core. It takes the
rectangles of seven layers, named after the reference document's masks, and
the ``rlabel`` and ``flabel`` texts on metal1, each at the centre of its
rectangle (rounded down).

=========  ============  ==========
Magic      core layer    precheck
=========  ============  ==========
nwell      nwell         nwell
active     diff          active
poly       poly          poly
nselect    nsdm          nselect
pselect    psdm          pselect
contact    licon1        contact
metal1     met1          metal1
=========  ============  ==========

The reader refuses a first line other than ``magic``, an unknown layer, a
label on a layer other than metal1, a subcell, a ``magscale`` other than 1 to
1, a garbled ``rect`` or label line, a file without ``<< end >>`` and a layout
without rectangles, each with the file and line. It is not a reader of the
kit's Magic layouts, whose layers it does not know.

The inverter (``inverter.mag``) is 22 by 48 lambda. The metal1 rails are 4
lambda high along the bottom (GND) and the top (VDD). The nMOS active is 12 by
6 lambda and the pMOS active 12 by 12 lambda, with the n-well at least 5
lambda around the pMOS. One poly gate 2 lambda wide crosses both and ends 2
lambda past each active, and a pad on its left carries the poly contact of A.
Each contact is 2 by 2 lambda with 1 lambda of metal1 around it, and each
active contact lies 2 lambda from the gate.
The source straps, the drain wire Y and the pad of A are 4 lambda wide and 4
lambda or more apart. The labels VDD, GND, A and Y lie on metal1. Its
schematic is ``inverter.cdl``.

.. list-table::
   :header-rows: 1

   * - case
     - edit of the inverter
     - precheck
   * - ``inverter.mag``
     -
     - 0 errors
   * - ``poly_space.mag``
     - a poly wire of another net 1 lambda right of the gate, between the two
       actives
     - 1 error, 3.2 at 1 lambda
   * - ``thin_output.mag``
     - the output wire Y 2 lambda wide, flush with the two drain contacts
     - 3 errors, 7.1 at 2 lambda and 7.3 at 0 at each drain contact
   * - ``no_drain_contact.mag``
     - the pMOS drain contact removed
     - 0 errors

Comparison with the kit's decks
-------------------------------

On xor2_1 and xnor2_1 the precheck reports 0 errors, and so does the
sign-off's drc (the KLayout deck ``sky130A_mr.drc`` and Magic's ``drc(full)``
style) in ``signoff run signoff/whorlgen.toml`` on commit 0a7ef44, and the
same holds for xor3_1 and eq2_1 on commit 007c9f1. On the li1
gap fault the precheck reports li.3 (``check.fault.xor2_li1_gap``) and the
sign-off's drc fails xor2_1 (its faults check, same run).

The rule-by-rule comparison with Magic and the KLayout deck on small SKY130
cases, each with one shape at a rule and one grid step past it, is not built
yet. It stands on ``signoff/pending`` as ``plan:case:magic_comparison``, and
until it is built no agreement or difference between the three is claimed
here. Two things are known without it. First, the KLayout deck holds no rule
named poly.4, poly.7, poly.8, licon.5a, licon.5c, licon.8, licon.8a, licon.9,
licon.11, licon.14, difftap.8, difftap.9 or licon.15 (a search of the deck's
rule names in ``$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc``),
which is why the table takes these rules from Magic's tech file. Second, the
precheck is strict by design in two places. It requires licon and mcon to be
exactly 0.17 um square (licon.1, ct.1), and it checks licon.15 against the
drawn npc, so that a poly contact outside the npc band fails here before the
sign-off's lvs finds it open.

Tests
-----

``tests/unit/check_test.cpp`` puts a shape at each rule and one grid step
either side (5 nm on sky130, one lambda under on scmos) for width, spacing,
enclosure, enclosure in one direction, extension, size and area. It measures
corner to corner at exactly the rule and one step closer (an 80 by 150 nm
diagonal is exactly 0.17 um, a 3 by 4 lambda one exactly 5 lambda), a diagonal
neck, a notch, the concave corner of an enclosing layer, and unequal values in
both orders wherever a least or a better value is reported. It refuses a
garbled rule table, an unknown layer, a key missing from the table and an
empty layout, and it checks the technology line, the .mag reader and the four
lambda cases. ``tests/check.cmake`` runs the command on the lambda cases, on
garbled, empty and missing inputs (exit 2), on the four drawn cells as
``tests/readback_cells.cmake`` compacts them (0 errors), and on a copy of
xor2_1 with the li1 gap of ``tests/faults/xor2_li1_gap.py`` (exactly one
error, li.3 at 0.16 um).
