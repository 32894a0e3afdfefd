Rule table
==========

Every distance that the compactor draws and the precheck measures is read from ``rules/sky130_hs.rules``. The table holds the SKY130 design rules that the cells need and the geometry of the sky130_fd_sc_hs template, in integer nanometres (areas in square nanometres), every length on the 5 nm grid. No tool reads the kit's decks, LEF or GDS at build time. They are read once by ``tools/rules_gen.py``, which writes the whole table.

Format
------

The file is plain text. A ``#`` starts a comment, which runs to the end of the line. Rules are grouped under the section headers ``[rules]`` and ``[template]``, and each rule takes one line of whitespace-separated fields::

    KEY  VALUE  KIT_RULE  SOURCE...

.. list-table::
   :header-rows: 1

   * - field
     - contents
   * - KEY
     - the project's name for the value, in lower case (``licon_gate_space``)
   * - VALUE
     - an integer, in nm, or in nm2 for a key that ends in ``_area``
   * - KIT_RULE
     - the kit's rule name as its deck spells it (``licon.11``, ``m1.2``), or ``template``
   * - SOURCE
     - one or more files, named from ``$PDK_ROOT`` or ``$FLOW_HOME`` and followed by the rule tag or the part of the file that was read, or for a derived value a word such as ``half_of:poly_space``

A line ``technology NAME`` before the first section names the technology of a
table, and a table without it is ``sky130``. ``rules/scmos_lambda.rules``
(``technology scmos``) holds the ten lambda rules of the reference document
"CMOS Layout, DRC and LVS", section "λ-based design rules", in whole lambda,
for the lambda cases of the precheck and the extractor. The required keys
follow from the technology, and the 5 nm grid applies to ``sky130`` alone.

The C++ reader (``whorl::rules::Table``) stops every tool with an error that names the file and line for a line with fewer than four fields, a value that is not an integer, an unknown section, a rule outside a section, a required key in the wrong section, a duplicate key, a length off the 5 nm grid, or a value outside the range of its kind (below). A table that lacks required keys fails with the list of the missing keys, and an empty table fails as such. ``Table::required_keys()`` lists every key that the compactor, the precheck and ``whorl lef`` read from a sky130 table, so a table without one of them is refused when it is read, before any tool runs. The only further key of the committed table is polycon_psdm_space, which no tool reads. Further keys may be added freely. The unit tests compare the list with the keys of the precheck's checks, refuse the committed table with each required key taken out in turn, and compact xor2_1 and xnor2_1, run the precheck on them and build the LEF template from a table that holds the required keys alone.

The table has no grid key. The 5 nm grid of sky130 is also the grid that the GDS reader asks of every shape (the Geometry core manual, section "GDSII").

Kinds of value
~~~~~~~~~~~~~~

The kind of a value follows from the end of its key, and the reader refuses a value outside the range of its kind with the file and line, for example::

    tests/cases/rules/negative_space.rules:3: li_space: value -170 must be more than 0 nm

.. list-table::
   :header-rows: 1

   * - key ends in
     - kind
     - accepted values
   * - ``_width``, ``_width_min``, ``_length``, ``_size``
     - width, gate length or exact cut size
     - more than 0
   * - ``_space``
     - spacing
     - more than 0
   * - ``_overhang``, ``_extension``
     - extension past a gate
     - more than 0
   * - ``_pitch``, ``_height``
     - template pitch or row height
     - more than 0
   * - ``_area``
     - least area, in nm2
     - more than 0
   * - ``_enclosure``, ``_enclosure_dir``
     - enclosure
     - 0 or more
   * - anything else (``_x0``, ``_y0``, ``_y1``, ``margin_``)
     - template coordinate or offset
     - any integer on the grid

An enclosure may be 0 because the kit sets ct.4 (li_mcon_enclosure) at 0 in both decks. Every other kind that the precheck measures must be positive, because with a spacing of zero or less the compactor would draw shapes closer than the kit allows and the precheck, reading the same table, would pass them. Every value of a lambda table must be a positive whole number.

Sources of the design rules
---------------------------

The front-end rules are taken from Magic's ``sky130A.tech``, because the KLayout deck ``sky130A_mr.drc`` has no poly.4, poly.7, poly.8, licon.5a, licon.5c, licon.8, licon.8a, licon.11, licon.14, difftap.8 or difftap.9. Where Magic gives several variants of a rule, the standard-cell one is taken (the line that names ``scnfet`` and ``scpfet``). So licon.11 is 50 nm, not the 55 nm of other gates. Each value is found by the rule tag in Magic's message string, for example ``(licon.11)``. Magic draws npc, nsdm and psdm itself and states their rules as operations of its GDS output style rather than as checks, so licon.15, npc.1, npc.2 and the implant widths and spacings are read from those operations.

The back-end rules (li1, mcon and met1) are read from both decks. The generator stops where the two disagree, and it does the same for a front-end rule that the KLayout deck also holds. The rule names differ between the decks in places. Magic's mcon.1 and met1.4 are the KLayout deck's ct.1 and m1.4 (``791_m1.4``), and the table uses the KLayout names.

A few values need a note. The nfet minimum width is diff/tap.2's standard-cell value (360 nm). The pfet minimum width is the general diff/tap.2 value of 420 nm, a choice of the template, because Magic allows 360 nm for standard-cell pfets as well. Magic has no ct.4 rule, and its mcon cuts lie with a border of 0 inside the contact, which is li, so the li enclosure of mcon is 0 in both decks.

Template
--------

The template section is read from the sky130hs platform: the site from the technology LEF, the rails and rail contacts from the merged LEF of several kit cells (with the met1 rails confirmed in the GDS), the wells and implants from those cells in the GDS, and the li1 tracks from ``make_tracks.tcl`` with their pitches confirmed against the LEF. Every cell read must give the same value.

.. list-table::
   :header-rows: 1

   * - key
     - how it is found
   * - npc_y0, npc_y1
     - the overlap of the y spans of the npc over the poly contacts of sky130_fd_sc_hs__xor2_1 and sky130_fd_sc_hs__xnor2_1, which must hold every poly contact of xor2_1, xnor2_1 and nand2_1
   * - margin_poly, margin_diff, margin_li
     - half of poly.2, difftap.3 and li.3, rounded up to the 5 nm grid
   * - nstrip_y0
     - margin_poly plus poly.8, so that gate poly stays half a poly space from the cell edge
   * - pstrip_y1
     - the top of the p diffusion in xor2_1, xnor2_1, nand2_1 and inv_1

The generator also checks the template against the rules it has just read (for example, that the npc band holds a poly contact with licon.15's enclosure and that the nwell encloses the p strip by difftap.8) and stops if one fails.

Regenerating and checking
-------------------------

The table is regenerated with::

    $PYTHON_EXE tools/rules_gen.py -o rules/sky130_hs.rules

``$PYTHON_EXE`` must have the ``klayout`` module, and ``PDK_ROOT`` and ``FLOW_HOME`` must be set. The first line of the table names this command, and the table is changed only by running it.

``$PYTHON_EXE tools/rules_gen.py --check rules/sky130_hs.rules`` reads both decks again and compares every key of the ``[rules]`` section with them. It prints one line for each key and fails on any key whose value or rule name differs, any key that it cannot read, and any back-end rule that is not read from both decks.

The ctest cases ``rules_current`` and ``rules_check`` run both. ``rules_current`` fails when the committed table differs from a fresh run. The ``rules_kit_*`` cases run the generator on copies of the kit with one value changed, a rule removed or a line garbled, and require it to stop with the matching error.

The ``rules_value.*`` cases run ``whorl check`` and ``whorl compact`` on the tables of ``tests/cases/rules`` with a negative spacing, a zero spacing, a zero width and a negative enclosure, and on copies of the committed table with li_space at -170 nm and without licon_npc_space, and require exit 2 and the error above. Copies with the least legal value of a spacing (5 nm), a width (5 nm), an area (1 nm2) and li_mcon_enclosure at 0 must pass ``whorl check`` on the built xor2_1.
