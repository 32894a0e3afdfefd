Geometry core
=============

The geometry core (``src/geom``) holds a cell as rectangles, rectilinear polygons and labels on the kit's mask layers. Coordinates are integer nanometres, and every drawn value lies on the 5 nm grid. ``check_grid`` refuses a rectangle or polygon point off the grid and an empty rectangle, and both writers call it first. A cell is written as GDSII, the view that is signed off, and as a Magic layout of the sky130A technology for Magic users.

Layers
------

.. list-table::
   :header-rows: 1

   * - layer
     - GDS
     - Magic
   * - nwell
     - 64/20
     - nwell
   * - pwell
     - 64/44
     - refused, Magic writes no pwell
   * - diff
     - 65/20
     - ndiff, pdiff, nmos, pmos, scnmos, scpmos, ndiffc, pdiffc
   * - tap
     - 65/44
     - psubdiff, nsubdiff, psubdiffcont, nsubdiffcont
   * - poly
     - 66/20
     - poly, polycont and the transistors
   * - licon1
     - 66/44
     - the contact types ndiffc, pdiffc, polycont, psubdiffcont, nsubdiffcont
   * - li1
     - 67/20
     - locali and the contact types
   * - mcon
     - 67/44
     - viali
   * - met1
     - 68/20
     - metal1 and viali
   * - nsdm
     - 93/44
     - mask hint NSDM
   * - psdm
     - 94/20
     - mask hint PSDM
   * - npc
     - 95/20
     - mask hint NPC
   * - areaid.sc
     - 81/4
     - mask hint STDCELL
   * - prBoundary
     - 236/0
     - property FIXED_BBOX
   * - nwell.label, nwell.pin
     - 64/5, 64/16
     - label on nwell
   * - pwell.label, pwell.pin
     - 64/59, 122/16
     - label on pwell
   * - li1.label, li1.pin
     - 67/5, 67/16
     - label on locali
   * - met1.label, met1.pin
     - 68/5, 68/16
     - label on metal1

GDSII
-----

``write_gds`` writes one top cell named as the cell, with a database unit of 1 nm (1e-3 user units and 1e-9 m per unit). Each box is a five-point boundary, each polygon a boundary and each label a text, all on the layer's GDS layer and datatype. The date fields are zero, so a cell is always written to the same bytes.

``read_gds`` reads the top cell, or the cell it is given by name, back into a cell. A boundary that is a rectangle becomes a box, any other boundary a polygon, and a text a label. The prBoundary box, where there is one, becomes the cell's boundary. Net names are not kept in GDS and come back empty. The reader accepts only flat cells of boundaries and texts on the layers above, and it throws ``std::runtime_error``, naming the file, for an unknown layer, a cell reference, a path, a slanted or open boundary, a missing cell, more than one top cell, a record that is garbled or runs past the end of the file, and a stream without HEADER or ENDLIB.

The reader is where ``whorl check``, ``whorl extract`` and ``whorl lef`` take in GDS, and it refuses a shape off the 5 nm grid. Each point of a boundary is converted to nm with the stream's database unit and must be a whole multiple of 5 nm, so a file in units of 1 nm or 0.5 nm is read alike. The grid is ``geom::grid``, the same 5 nm that the writers and the sky130 rule table ask for, as the rule table has no grid key. The point of a text must lie on a whole nm, because a label marks a net and is not drawn. The error names the cell, the element's number within the cell, the byte offset of its XY record, the layer with its GDS layer and datatype, and the coordinate in um, and every command exits 2 on it::

    whorl check: build/tools/run/geom/grid/li1_wide_2nm.gds: cell xor2_1, boundary 52 (XY record at byte 3384) on li1 67/20: x = 3.362 um is off the 5 nm grid

Magic layout
------------

``write_mag`` writes ``tech sky130A`` and ``magscale 1 2``, so one Magic unit is 5 nm. The diffusion type is set by the implant over it. Diffusion under nsdm alone is ndiff and under psdm alone pdiff, and where poly crosses it the transistor is scnmos or scpmos inside areaid.sc and nmos or pmos outside. A licon is a contact of the layer it lands on. The paint of each Magic type is found by boolean operations on the merged mask layers (Boost.Polygon), and the regions are written as rectangles. Magic builds pwell from the diffusion outside nwell when it reads GDS, and the writer draws the same pwell (the diffusion outside nwell grown by 130 nm, joined with the pwell pins, with gaps narrower than 840 nm closed). pwell has no GDS layer in Magic's output, so it changes no mask.

Magic derives npc, nsdm, psdm and areaid.sc from the devices when it writes GDS. The drawn bands are therefore written as the properties ``MASKHINTS_NPC``, ``MASKHINTS_NSDM``, ``MASKHINTS_PSDM`` and ``MASKHINTS_STDCELL``, which Magic adds to what it derives, and the prBoundary box as ``FIXED_BBOX``. Note that Magic writes the outline on 235/4, never on 236/0. Magic 8.3.629 prints "Mask-hint property number of values is not divisible by four" once for each hint rectangle, for its own files as well, and applies the hints in full.

A label on a pin shape becomes an ``rlabel`` on the pin's rectangle with a ``port`` line. Ports are numbered from 1 in the order in which their names first appear among the cell's labels, and labels of one name share a number. A label on no pin shape names its net only. The file has no timestamp line, so its content depends on the cell alone.

The writer throws for a layout that Magic cannot hold as drawn: a shape on pwell or on a label layer, diffusion or tap not under exactly one of nsdm and psdm, diff overlapping tap, poly over tap, a licon or mcon outside li1, an mcon outside met1, a licon that is not on diffusion, tap or poly alone, a prBoundary that is not one rectangle, a label on a layer other than the four label layers, a label text with a space, a pin polygon, and a pin shape that holds no label.

Read-back tests
---------------

``tests/geom.cmake`` builds ``geom_sample``, which writes a three-site inverter on the sky130_fd_sc_hs template as GDS, as a Magic layout and as a text dump of the cell in memory. The read-back scripts in ``tests/readback`` take any pair of files.

.. list-table::
   :header-rows: 1

   * - test
     - passes when
   * - ``gds_readback.py GDS DUMP``
     - KLayout finds the dump's cell name, a database unit of 0.001 um, the same number of shapes and the same merged region on every layer, and the same labels at the same points
   * - ``mag_readback.py --magic MAGIC GDS MAG RUN``
     - Magic loads the .mag and writes GDS with an empty XOR against the core's GDS on every layer present in either file, prBoundary compared with Magic's 235/4, and prints nothing outside a short list of known messages. The labels match (a pin's label anywhere inside its pin shape). The netlist Magic extracts from the .mag has the same ports and devices as the one it extracts from the core's GDS, and every pin is a port.

A layer present in only one of the two files fails the XOR. The ``geom.damage`` tests give the scripts damaged copies of the sample (a mask hint, the outline or the viali layer removed, a metal2 shape added, a label renamed, a truncated or garbled file, a shape missing from the dump) and pass only on the matching failure. ``geom_readback_cell(CELL GDS MAG)`` adds both read-backs for one cell, and further arguments go to ``mag_readback.py`` (for example ``--device sky130_fd_pr__nfet_01v8=6``). The ``geom.grid`` tests make copies of the built xor2_1 with ``tests/cases/geom/grid_case.py`` (KLayout) and run ``whorl check``, ``whorl extract`` and ``whorl lef`` on each.

.. list-table::
   :header-rows: 1

   * - copy
     - expected
   * - ``li1_wide_2nm``: the VGND rail's li1 widened by 2 nm
     - exit 2, ``x = 3.362 um is off the 5 nm grid`` on li1 67/20
   * - ``shift_3nm``: every shape moved right by 3 nm
     - exit 2, the first boundary of the cell off the grid
   * - ``half_nm_unit_wide_2_5nm``: database unit 0.5 nm, the rail's li1 widened by 2.5 nm
     - exit 2, ``x = 3.3625 um is off the 5 nm grid``
   * - ``li1_wide_5nm``: the rail's li1 widened by 5 nm
     - exit 0 from all three
   * - ``half_nm_unit``: database unit 0.5 nm, no shape moved
     - exit 0 from all three
   * - ``shift_5nm``: every shape moved right by 5 nm
     - exit 0 from ``check`` and ``extract`` (``lef`` refuses a prBoundary away from the origin)

The tests read Python from the environment variable ``PYTHON_EXE`` when CMake runs, find ``magic`` on the path and the kit from ``PDK_ROOT``, and fail when any of them is missing.
