Block GDS and shape count
=========================

The routed block is streamed to GDS by KLayout from its final DEF, as the
flow's own merge step does it, but with a technology file that puts every wire,
via and pin on the kit's GDS layers. The shapes of the streamed GDS are then
counted against the routed database, layer by layer and separately for
ordinary and special nets. The three scripts lie in ``block/stream``. They run
in the KLayout module of ``$PYTHON_EXE`` (0.30.12), and the database side of
the count runs in OpenROAD's Python.

Commands
--------

.. code-block:: text

   $PYTHON_EXE block/stream/tech.py write --platform-lyt $FLOW_HOME/platforms/sky130hs/sky130hs.lyt \
       --lef TECH_LEF --lef KIT_LEF [--lef CELL_LEF ...] --reference-dir DEF_FOLDER --out TECH_FILE
   $PYTHON_EXE block/stream/tech.py check (same options)
   $PYTHON_EXE block/stream/stream.py --tech TECH_FILE --def DEF --gds KIT_GDS [--gds CELL_GDS ...] --out GDS
   $PYTHON_EXE block/stream/count.py --gds GDS (--odb ODB | --def DEF --lef LEF ...)

=========  ===================================================================
exit code  meaning
=========  ===================================================================
0          the tech file reads back as intended, the GDS is written, or every
           count agrees
1          a read-back value differs from the intended one, or a count differs
2          a usage error, or an input that is missing, garbled or inconsistent
           (a cell of the DEF without GDS, a LEF that the tech file names but
           the DEF's folder can't reach, a net with both kinds of wiring)
=========  ===================================================================

Every message starts with the script's name, and a failed step leaves no
output file behind.

Technology file
---------------

The sky130hs platform's technology file gives the suffixes of routing, vias
and pins under option names that KLayout 0.30 does not read. KLayout ignores
an unknown element of the file without a warning, so the DEF reader falls back
to an empty suffix. The layer name ``met1`` is then missing from the layer
map, and KLayout puts the shapes on layers of its own numbering (met1 on 3/0,
met2 on 5/0). The file also has no suffix for special routing, so the power
grid stays on those layers even once the three options are renamed.

``tech.py write`` copies the platform's file as text and changes only these
elements of its ``lefdef`` section:

=================================  ====================================  ==========
platform's element                 written as                            value
=================================  ====================================  ==========
``routing-suffix``                 ``routing-suffix-string``             .drawing
``routing-datatype``               ``routing-datatype-string``           0
``via-geometry-suffix``            ``via_geometry-suffix-string``        .drawing
``via-geometry-datatype``          ``via_geometry-datatype-string``      0
``pins-suffix``                    ``pins-suffix-string``                .pin
``pins-datatype``                  ``pins-datatype-string``              2
(none)                             ``special-routing-suffix-string``     .drawing
(none)                             ``special-routing-datatype-string``   0
``lef-files``                      one ``lef-files`` for each ``--lef``  path
=================================  ====================================  ==========

The values are the platform's own, and special routing takes those of
ordinary routing. A datatype only counts for a layer name that the layer map
lacks, because a decorated name such as ``met1.drawing`` maps to its layer and
datatype (68/20) directly. The LEF paths are written relative to the folder of
the DEF that the file will stream, as the flow's ``generate_klayout_tech.py``
writes them, because KLayout's DEF reader looks for a relative LEF path in
the DEF's folder. The base path and every other option are kept. Each old
element must be found exactly once, no new one may be given already, and there
must be exactly one ``lef-files`` element, so that a changed platform file
stops the build.

The written file is then loaded by ``pya.Technology`` and its
``LEFDEFReaderConfiguration`` is compared with the intended values: the eight
options above, the produce flags of routing, special routing, vias and pins,
the LEF list and an empty map file. An old element left in the file is
reported with its line. Each purpose is also followed through the layer map
to its GDS layer, which must be the kit's:

==========================  ======================================  ======
purpose                     layers                                  lands
==========================  ======================================  ======
routing, special routing    li1, met1 … met5                        N/20
via geometry                li1, met1 … met5                        N/20
via geometry                mcon, via, via2, via3, via4             N/44
pins                        li1, met1 … met5                        N/16
==========================  ======================================  ======

with N from 67 (li1, mcon) to 72 (met5). ``tech.py check`` runs the same
read-back on an existing file.

Streaming
---------

``stream.py`` calls ``merge_gds`` of the flow's ``util/def2stream.py`` with
the written tech file, in the KLayout of ``$PYTHON_EXE``. The GDS is therefore
made as the flow makes its own, and the tech file, the stream and the count
are read by one KLayout. The merge reads the DEF, empties every cell but the
vias, reads the kit's and our cells' GDS and keeps only the top cell's tree.
A LEF cell without a GDS cell is an error of the merge and fails the step.

Before the merge, the script checks that every ``lef-files`` entry of the tech
file is found from the DEF's folder, because KLayout only warns about a
missing LEF and streams empty macros. It also refuses a GDS path with a blank,
since the merge splits its list of GDS files at blanks. Note that KLayout's
DEF reader also reads every LEF file that lies in the DEF's own folder.

Shape count
-----------

``count.py`` counts the database in OpenROAD (``count_db.py``, from the ODB or
from the DEF and its LEFs) and the GDS in KLayout, then prints one row for
each layer and kind of net with four counts: wire shapes and via shapes, each
in the database and in the GDS. Any difference fails the count with a line
naming the layer, the kind and both counts::

   count.py: met1 ordinary: 6 wire shapes in the database, 5 in the GDS

Only the top cell's shapes and its instances of via cells (``VIA_`` and the
via's name) are counted, never the contents of the kit's or our cells. Texts
are not counted. The layers are the kit's: li1, met1 to met5 on datatype 20
and mcon, via, via2 to via4 on datatype 44.

.. list-table::
   :header-rows: 1

   * - database object
     - GDS shapes
     - counted as
   * - two points in a row of an ordinary wire on one layer (``dbWireDecoder``
       POINT or POINT_EXT), also of zero length
     - one path on that layer
     - wire
   * - a RECT patch of an ordinary wire
     - one box
     - wire
   * - a special wire box (``dbSBox`` without a via): followpin, stripe, DRC fill
     - one path or box
     - wire
   * - a via of either kind, with the boxes of its via definition (tech via or
       generated via, one box for each cut of its rows and columns)
     - one instance of the via cell, which holds one shape for each box
     - via, each box on its layer
   * - the layer change of an ordinary path at a via
     - none
     - nothing

The kind of a wire shape in the GDS is found from its net name, which the
DEF reader attaches as property 1, through the database's net of that name.
The database keeps the DEF escapes of a name (``ctrl$a_reg_en\[0\]``) and the
GDS does not, so the escapes are dropped before the names are compared. Via
instances carry no net name, so the kind of a via is found from the
database's via of the same name at the same place. A shape without a net name,
a net that the database lacks and a via instance at a place where the
database has no such via are each reported and fail the count. A net with
both ordinary and special wiring can't be split by kind in the GDS, so the
count refuses it.

The handwritten block of ``tests/cases/stream`` holds four routed nets and
the two supply nets, with a three-point path, a patch, a taper, vias of one
and of several cuts, and a tech via in a supply net. Its counts, worked out
from the DEF line by line and checked by the test ``stream.count``, are the
following (rows with no shapes left out):

======  ========  =====  =====
layer   kind      wires  vias
======  ========  =====  =====
li1     ordinary  0      5
mcon    ordinary  0      5
met1    ordinary  6      10
met1    special   3      3
via     ordinary  0      5
via     special   0      11
met2    ordinary  5      6
met2    special   0      5
via2    ordinary  0      1
via2    special   0      5
met3    ordinary  2      1
met3    special   1      4
via3    special   0      8
met4    special   2      3
via4    special   0      1
met5    special   1      1
======  ========  =====  =====

The tests also stream that block with the platform's file as the flow uses it
(every count of the GDS is 0) and with the three options renamed but no
special routing (every special wire is missing), and both fail the count.
