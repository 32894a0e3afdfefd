Stick files
===========

A cell is drawn as a stick file, a topological layout in plain text that holds
no lengths. ``whorl compact`` reads it with the rule table
``rules/sky130_hs.rules`` and writes the GDS and the Magic layout. The CDL
schematic of the cell is written apart from it and is never read by the
compactor.

Example
-------

``cells/xor2_1/xor2_1.stick`` draws xor2_1 as a NOR of A and B feeding an
AOI21 (ten transistors):

.. code-block:: text

   cell xor2_1
   function X = A ^ B
   topology static
   ports A B VGND VNB VPB VPWR X
   nets n1 m ps ns

   # column  0    1      2    3      4    5   6    7      8    9      10   11      12
   p         VPWR B:840  ps   A:840  n1   |   m    A:840  VPWR B:840  m    n1:840  X
   n         VGND B:640  n1   A:640  VGND |   X    A:640  ns   B:640  VGND n1:640  X

   contact p 0
   contact p 8 high
   contact n 4 low
   ...
   bar B 1 9 8
   bar A 3 7 4
   polycon B 1 3
   polycon A 7 4 flat
   polycon n1 11 3
   strap n1 v 4 2 5
   strap n1 h 2.5 4 11
   strap X h 1.5 6 12
   ...
   pin A 7 4
   pin B 1 3
   pin X 12 4

Grammar
-------

One statement a line; ``#`` starts a comment. Words are separated by blanks.

============================================  =================================================
statement                                     meaning
============================================  =================================================
``cell NAME``                                 the cell's name
``function OUT = EXPR``                       the output and its function over the inputs
                                              (``! & | ^`` and parentheses)
``topology static|transmission-gate``         the circuit style
``ports P ...``                               every port in the kit's order: the inputs in
                                              name order, ``VGND VNB VPB VPWR``, the output
``nets N ...``                                the inner nets
``p ITEM ...`` and ``n ITEM ...``             the two diffusion rows, one item a column
``contact p|n COLUMN [low|high]``             a diffusion contact on the node at COLUMN
``polycon NET COLUMN TRACK [flat]``           a poly contact on the gate at COLUMN, in the npc
                                              band, with its li1 reaching the y track TRACK
``bar NET COLUMN COLUMN TRACK``               a horizontal poly joining two gates of NET on a
                                              y track
``strap NET h TRACK COLUMN COLUMN``           li1 on a y track between two columns
``strap NET v COLUMN TRACK TRACK``            li1 on a column between two y tracks
``pin NET COLUMN TRACK``                      the pin of a signal port
============================================  =================================================

A row item is one of:

=========  ======================================================
item       meaning
=========  ======================================================
``NET``    a diffusion node of NET
``NET:W``  a gate of NET with its width W in nm
``|``      a cut in the diffusion
``.``      nothing in this row at this column
=========  ======================================================

Both rows hold the same number of columns. A gate in both rows at one column
is one poly column shared by the pfet and the nfet. A gate with ``.`` in the
other row is split and must reach a poly contact through a bar. Each row reads
as diffusion pieces of the form node, gate, node and so on, separated by cuts,
and all gates of one piece share one W.

Y tracks are numbered from 0 at y = 0.185 um, with a pitch of 0.37 um, so
tracks 3 and 4 lie in the npc band, tracks 1 and 2 over the n row and tracks
5 to 7 over the p row. Tracks 0 and 8 are used by bars that pass under the n
row and over the p row. A strap may also run halfway between two tracks
(``2.5`` is y = 1.11 um); pins, poly contacts and bars stay on whole tracks,
and a pin's track is a routing track of the platform.

Every diffusion contact is listed, so that a contact can be left out on
purpose. A contact fills its node with as many licons as fit. ``low`` and
``high`` place one licon at the bottom or the top of the node, and its li1
encloses the licon to either side rather than above and below, which leaves
room for a strap to pass the node on a track. ``flat`` does the same for the
li1 of a poly contact, so that a strap can pass under it in the band. A node of VGND in the n row or
of VPWR in the p row is tied to its rail through li1.

Compaction
----------

Columns are placed left to right on a virtual grid, and every column has an x
of its own in each row, so that the p and n rows are compacted separately.
Every shape hangs from the columns of its two ends in its own row; shapes in
the middle band follow the n row. A rule that joins two shapes (li1 to li1,
poly to poly, diffusion to diffusion across a cut, contact to gate, poly
contact to diffusion, poly to diffusion) becomes the least distance between
their columns, Euclidean where the shapes are apart in y. Every x is then set
as low as all of these allow, starting from the edge margins of the rule table
(poly 0.105 um, diffusion 0.135 um, li1 0.085 um), so that the cell abuts
itself and the kit's cells in every flip. Two shapes that can't be kept apart
by moving columns (a strap crossing a contact of another net, say) stop the
compactor with both named.

A gate shared by both rows is drawn as an n part and a p part joined by a jog
0.075 um under the p row, so that the two parts may sit at different x. Each
jog first leans to the right, and is turned to the left where that narrows the
cell. A column holds one x for both rows where a shape joins them: a split
gate, a gate with a poly contact or with a bar in or under the band (a jog
beside a contact's pad would leave a notch), and a column with a vertical
strap from one row to the other.

The n row starts at y 0.235 um and the p row ends at y 2.96 um. A bar that
passes under the n row or over the p row moves the pieces it spans so that
their gate ends keep the poly spacing to it. Poly contacts sit in the npc band
(y 1.265 to 1.73 um) with the rule's enclosure.

Columns are never moved to a track. A pin's li1 is extended on its y track to
the nearest x track (0.24 um + k times 0.48 um), and the compaction is run
again until the extensions settle. A pin whose extension still changes after
three rounds takes the track at or right of its column, which settles it. The
width is rounded up to whole sites, and the slack is left at the right edge,
where it moves no pin.

After placement the compactor stops on what the constraints between columns
can't see: li1 of a signal within li1 spacing of a rail, poly within the poly
margin of the row's edge, and two li1 shapes of one net closer than li1
spacing where no third shape of the net fills the gap.

The compactor prints, and writes to ``build/compact/CELL.rpt``, the sites of
the drawn cell beside the least that the columns and margins need before the
pin extensions.

Widths
------

``build/compact/CELL.rpt`` of ``make views-built`` on commit 0a7ef44 gives the widths
of xor2_1 and xnor2_1, and the report of ``whorl compact --rules rules/sky130_hs.rules
--stick cells/CELL/CELL.stick`` on commit 562c996 for xor3_1 and on commit 9c4ae7d for
eq2_1 gives theirs:

=======  =====  ===========  ==========  ================================
cell     sites  least sites  kit sites   reached, um (before / with pins)
=======  =====  ===========  ==========  ================================
xor2_1   7      7            8           3.27 / 3.29
xnor2_1  7      7            7           3.27 / 3.29
xor3_1   13     13           19          6.185 / 6.185
eq2_1    14     14           17          6.54 / 6.54
=======  =====  ===========  ==========  ================================

xor2_1 and xnor2_1 keep the middle band for the input contacts and the output. The
li1 of n1 runs under the band on a half track, over the single low licon of a
rail node and under the flat contact of A, and the third net of the output
stage (X in xor2_1, m in xnor2_1) runs on another half track below it. Drawn
with n1 in the band, both cells took 8 sites (3.46 um before the pin
extensions, ``whorl compact`` on the stick files of commit 3d400af, rerun on
commit 0a7ef44), because n1 then crossed the band beside the contact of A.

xor3_1 is the two XOR stages of its schematic in one row. Its p row holds three
pieces: the first NOR with the B pfet of the first AOI21, then that AOI21's n1 and A
pfets running on through a VPWR node into the second NOR, then the second AOI21. The
nfets of the first stage and of the second NOR form one piece. The nfet of A in the
first AOI21 stands in the gap between the first two p pieces and the A pfet of that
AOI21 has no nfet, so the three gates of A join over the p row. n1 reaches its gate
under the band on a half track, passing between the two nodes of t, which leave on
track 5 and on track 1.5 and meet at column 12. Drawn as two xor2_1 layouts side by
side, the cell took 14 sites (6.54 / 6.65 um, commit 593e33c) with the series pairs
of the second stage swapped, which the sign-off's LVS refuses, and 15 sites (6.73 /
6.73 um, commit 556f486) in the schematic's order. With the first stage mirrored onto
the second stage's rail nodes, t has to cross n1, and the compactor stops on li1 of
n1 and a strap of t that collide (commit d7ad7a2). Each figure is from the same
command on the stick file of the commit named.

eq2_1 is drawn as NAND0, one complex gate and NAND1, left to right. The two
halves of the gate meet in a shared pull-up node in the p row and a shared
VGND node in the n row, so each row is cut only between each NAND2 and the
gate. The li1 of EQ rises from the n row to the p row between the halves, and
the gate of m1 is split into a p column and an n column whose poly bar passes
under that li1 in the band. Drawn as two xor2_1 stages with the output NOR
between them (commit 35a5d67), the cell took 17 sites (8.16 um). Each figure
is from the same command on the stick file of the commit named.

Errors
------

A garbled, incomplete or inconsistent stick file stops ``whorl compact`` with
the file name, the line and the reason, for example an unknown net, a port out
of the kit's order, rows of unequal length, a gate that reaches no poly
contact, a contact on a gate column, or a pin on no li1 of its net.
