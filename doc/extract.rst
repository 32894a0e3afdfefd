Extractor
=========

``whorl extract`` reads a cell's layout, finds its transistors and nets, writes
them as SPICE and compares them with the cell's CDL schematic. It runs in
milliseconds and is meant to catch a wrong circuit before netgen is started.

Devices
-------

A device is placed wherever poly crosses diffusion. Each connected piece of
poly AND diffusion is one gate. The gate is a pfet where it overlaps the nwell
and an nfet everywhere else. The channel runs in the direction in which
diffusion continues on both sides of the gate. Where that does not decide it,
the channel runs across the poly, and where the poly does not decide it
either, L is the gate's smaller side. L is the gate's extent along the
channel and W is its area divided by L, which for a rectangular gate is its
extent across the channel. The diffusion pieces (diffusion less poly) on the
two sides of the gate are its drain and source. Where one side is a supply
net, it is written as the source. A side without diffusion is a net of its
own.

Devices are named ``M1``, ``M2`` and so on, from left to right and then from
bottom to top by their gates.

Nets
----

Shapes of one layer that overlap or share an edge are one net, while shapes
that meet only at a corner are not. A contact cut joins every lower shape that
it overlaps to the upper shapes that it overlaps. Texts
name the net of the shape under them. A net without a text gets a generated
name (``net1``, ``net2``). Where one name lies on two separate nets, the
second is written with a suffix (``Y_2``), so that the SPICE keeps them apart.

The technology is named by the rule table's ``technology`` line, or by
``--tech``.

=================  ====================================  ==============================
item               sky130                                scmos (the lambda cases)
=================  ====================================  ==============================
unit of W and L    um (1000 layout units)                lambda (1 layout unit)
devices            sky130_fd_pr__nfet_01v8,              nmos, pmos
                   sky130_fd_pr__pfet_01v8
contacts           licon1 joins diff, tap and poly to    contact (licon1) joins active
                   li1, mcon joins li1 to met1           and poly to metal1 (met1)
texts              li1 and met1 (drawing, label, pin),   metal1
                   nwell and pwell (label, pin)
bulk               the nwell's net for a pfet, the       VDD for a pmos, GND for an
                   substrate's net (text on pwell) for   nmos, by name
                   an nfet
bulk compared      yes                                   no
layers ignored     nsdm, psdm, npc, areaid.sc,           nselect, pselect
                   prBoundary, pin layers
=================  ====================================  ==============================

The lambda cases draw no well or substrate taps, as the reference document
"CMOS Layout, DRC and LVS" leaves them out (section "What the page leaves
out"). Their bulk is therefore tied to VDD and GND by name and the comparison
takes only gate, source and drain.

A shape on any other layer, a text on a layer that names no net, an empty
layout and a layout without a device are refused.

Comparison
----------

The CDL reader takes ``.SUBCKT`` with its ports, ``M`` lines with drain, gate,
source, bulk, model, ``w=`` and ``l=`` in the technology's unit, ``*``
comments, ``+`` continuations, ``.ENDS`` and ``.END``. Any other element or
control line, a multiplier other than 1, a model that the technology does not
name and a size that is not a plain positive number are refused with the file
and line.

Nets whose name is both a schematic net and a layout text are matched by that
name, and all other nets by structure. The two circuits are colored by
repeated refinement (a device by its model and the colors of its nets, a net
by the devices and terminals on it) and, where classes of equal color remain,
one pair is fixed at a time and the search backs out of a choice that fails.
Drain and source of a device are interchangeable, and parallel devices may be
paired either way. A series stack (devices of one model joined through inner
nets that carry exactly two channel terminals) must be drawn in the
schematic's order, as netgen requires it in the sign-off's LVS (see "Series
order in netgen" below). A stack may be read from either end, so a stack drawn
in the schematic's order with every drain and source exchanged matches. A
first pass compares sizes as well, and a second pass without sizes names the
devices whose sizes differ.

Where no pairing exists in the drawn order, the comparison puts every stack of
both circuits in a canonical order (by the colors of its gates) and searches
again. A pairing found there means that the circuits differ only in the order
of some stacks, and each such stack is reported with a ``series`` line. The
line names the schematic's devices and the stack's end nets, and gives the
gates from the first end in the schematic and in the layout, followed by the
layout's devices in that order:

.. code-block:: text

   series MPNOR3 MPNOR4 from VPWR to n2: gates C t in the schematic, t C in the layout (M12 M14)

Where the circuits differ in more than the order of their stacks, each layout
stack is put in the order of the schematic stack whose gate names it shares
most, and the other differences are reported. A stack's order is then
reported once those differences are mended.

The subcircuit's name, its ports and their order are compared as well. The
name on the ``.SUBCKT`` line must be the layout's cell name, which is the top
cell of a GDS file and the file name of a ``.mag`` file. Where the CDL holds
several subcircuits, the one of the cell's name is taken. A CDL with a single
subcircuit is taken whatever its name, and its name is then compared. Every
text of the layout must name a port of the subcircuit, and every port must be
named by a text of the layout. In a SKY130 cell these are the signal pins on li1 and the
supplies and bodies ``VGND``, ``VPWR`` (met1), ``VNB`` (pwell) and ``VPB``
(nwell). With ``--stick``, the ports must also be the stick file's ports, in
its order. That order is the kit's: the inputs, then ``VGND VNB VPB VPWR``,
then the output (for example ``A B VGND VNB VPB VPWR X`` for xor2_1). The
order is compared on the ports that the subcircuit and the stick file share,
so a missing port is reported once, as a missing port, and not again as an
order. Without ``--stick`` the order is not compared, and the report says so
on its ``ports`` line.

Where no exact pairing exists, devices are paired so that the fewest schematic
nets are split and the fewest layout nets are joined. The pairing starts from
the pairs whose colors agree for the most rounds of refinement. Each pass then
takes the one swap of two devices (or move of a device to an unpaired one)
that lowers that count most, because taking the first swap that lowers it can
end in a pairing that two swaps at once would be needed to leave. The report
gives one line for each difference that remains:

===================  ===============================================================
line                 meaning
===================  ===============================================================
``open N``           schematic net N lies on several layout nets, each given with
                     the schematic pins it holds
``short N1 N2``      schematic nets N1 and N2 lie on one layout net
``extra net N``      a layout net that holds no pin of a schematic net
``missing net N``    a schematic net that has no layout counterpart
``label T``          a text on a layout net that holds another schematic net
``missing label P``  a port of the schematic that no layout text names
``missing port P``   a layout text or a port of the stick file that is not a port
                     of the schematic
``extra port P``     a port of the schematic and a layout text that the stick file
                     does not list
``port order``       the schematic's ports, then the stick file's order
``name N``           the subcircuit is named N and the layout's cell has another
                     name
``missing device``   a schematic device without a layout counterpart
``extra device``     a layout device without a schematic counterpart, with the lower
                     left corner of its gate
``size D``           W or L of device D differs (schematic value first)
``series D1 D2``     the stack of schematic devices D1, D2 (and so on) is drawn
                     with its gates in another order
``stray label``      a text that lies on no shape of its layer
===================  ===============================================================

The search stops with an error after 20,000 trials.

Command
-------

.. code-block:: text

   whorl extract --rules RULES (--gds GDS | --mag LAMBDA_CASE.mag) [--cdl CDL] [--stick STICK]
                 [--spice OUT] [--report OUT] [--tech sky130|scmos]

``--stick`` needs ``--cdl``.

With ``--cdl``, the SPICE takes the schematic's port order and the report is
printed and written to ``--report``. The report begins with the verdict and
the subcircuit's name, the device and net counts and the schematic's ports,
followed by one line for each difference. Without ``--cdl``, the ports are the
named nets in name order and the SPICE goes to standard output where
``--spice`` is not given. The first line of each file written names the
command.

``--stick`` takes the cell's stick file, whose ``ports`` line gives the kit's
order. Its cell must be the layout's cell, and it is refused without
``--cdl``. ``make check`` passes the stick file of each cell.

=========  =============================================================
exit code  meaning
=========  =============================================================
0          the circuits match, or no CDL was given
1          the circuits differ
2          an input is missing or garbled, the stick file describes another
           cell, or the search ran out of trials
=========  =============================================================

Series order in netgen
----------------------

The sign-off's LVS (``signoff run signoff/whorlgen.toml --only lvs``, signoff
1.6c, netgen 1.5.321) runs netgen with the script ``permute default`` and
``property parallel none``, on netlists whose device models are renamed to
classes. Its treatment of order was read from three copies of
``cells/xnor2_1/xnor2_1.cdl``, each run against the GDS compacted from the
committed stick files (``make build/gds/xor2_1.gds build/gds/xnor2_1.gds``).
The CDL was restored afterwards.

==========================================================  ==================================
change to the CDL                                           result of the LVS check
==========================================================  ==================================
the OAI21's pull-up stack in the other order                FAIL, "devices wired differently"
(``MPOAI1 Y B ps``, ``MPOAI2 ps A VPWR``)                   (MPOAI1, MPOAI2 and MPNAND2)
the NAND's pull-down stack in its order, each drain and     PASS, "Circuits match uniquely"
source exchanged (``MNNAND1 VGND B ns``,
``MNNAND2 ns A n1``)
the lines of the parallel pairs MPNAND1, MPNAND2 and        PASS, "Circuits match uniquely"
MNOAI1, MNOAI2 exchanged
==========================================================  ==================================

In a further run, netgen alone was given the sign-off's script and layout
netlist of the second run and a copy of its schematic netlist with the two
gates of the OAI21's pull-up stack exchanged
(``netgen -batch lvs 'netgen.layout.spice top' 'reversed.spice top' netgen.tcl
reversed.out -blackbox``). It reported "Netlists do not match". netgen
therefore keeps the order of a series stack, and exchanges the drain and
source of a single device. The xor3_1 draft kept in
``tests/cases/extract/xor3_1_series_swapped.stick`` stacks the second stage's
NOR pull-up as VPWR, t, ps2, C and its AOI21 pull-down as X, C, ns2, t. It
was reported to fail the sign-off's LVS with "devices wired differently" for
MPNOR3 and MPNOR4, where the comparison with canonical stacks had called it a
match.

Tests
-----

``tests/unit/extract_test.cpp`` extracts the lambda inverter and checks its
two devices (nmos W 6, pmos W 12, L 2) against the reference document's
figures, its four nets and its match with ``tests/cases/lambda/inverter.cdl``.
The same file plants opens, a short, an extra net, an extra and a missing
device and sizes that differ in both directions, and swaps parallel devices.
A two-high and a three-high stack in another order, and the AOI21 pull-down
of xor2_1 with its gates exchanged, must each give exactly one ``series``
line. A stack in the schematic's order with every drain and source exchanged,
the same stack written from its other end, and a stack whose two ends are one
net read from either end must match. The file also refuses garbled CDL, a
missing file, an unknown layer and an empty layout.

``tests/extract.cmake`` runs the command on xor2_1 and xnor2_1 (10 devices
each), xor3_1 and eq2_1 (20 devices each), with nfets W 0.64, pfets W 0.84, L 0.15,
matching their CDL. These runs pass the cells' stick files and must match with
the ports in the stick's order. The command is also run on the lambda cases
(each copied to ``inverter.mag``, because a ``.mag`` file names its cell by its
file name), and on a copy of ``cells/xnor2_1/xnor2_1.stick`` without the line
``contact n 12``. That copy leaves the drain of the n1-gated OAI nfet alone on
its diffusion, and the comparison must report an open on Y. Three further
tests leave out each ``contact`` line of xor2_1, xnor2_1 and xor3_1 in turn,
and each copy must give exactly one open and no other line. The xor3_1 draft
``tests/cases/extract/xor3_1_series_swapped.stick`` is compacted and compared
with ``cells/xor3_1/xor3_1.cdl``. It must be a mismatch with exit code 1 whose
only lines are the ``series`` lines of MPNOR3, MPNOR4 and of MNAOI4, MNAOI5.

The ports and the name are tested on CDL copies of xor2_1 in
``tests/cases/extract``, each run against xor2_1 as compacted for the
read-back tests. Each must be a mismatch with exit code 1 and its report line:
X left out of the port list (with and without ``--stick``), X listed first
(with ``--stick``), the subcircuit named xnor2_1, and a port Z that the layout
does not label (with ``--stick``). The stick file of xnor2_1, a missing stick
file and a stick file without a ``function`` line must be refused with exit
code 2. The unit tests take the inverter with a port left out (a signal and a
supply), a port added, two ports swapped at either end, ports that the stick
file and the schematic do not share, and a name that differs on either side.
