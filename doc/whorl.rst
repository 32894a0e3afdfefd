The whorl command
=================

``whorl`` is the project's one tool. Each step of the flow is a subcommand, which takes its inputs and outputs as options of the form ``--name VALUE`` (``liberty`` takes its results as plain arguments). ``make`` runs them in the order of the flow, for example::

   whorl compact --rules rules/sky130_hs.rules --stick cells/xor2_1/xor2_1.stick \
                 --gds build/gds/xor2_1.gds --mag build/views/xor2_1/xor2_1.mag --report build/compact/xor2_1.rpt

``whorl --help`` prints the usage line of every subcommand, and ``whorl SUBCOMMAND --help`` prints its own. Both go to standard output and exit with status 0.

Subcommands
-----------

.. list-table::
   :header-rows: 1

   * - subcommand
     - reads
     - writes
   * - ``compact``
     - a stick file and the rule table
     - the GDS, the .mag and, with ``--report``, the compaction report
   * - ``check``
     - the rule table and a GDS, or a lambda case as .mag
     - the precheck report on standard output and, with ``--report``, to a file
   * - ``extract``
     - the rule table, a GDS or a lambda case as .mag, and optionally the CDL
     - the extracted SPICE and the comparison report
   * - ``lef``
     - the rule table, the stick file and the GDS
     - the LEF abstract
   * - ``width``
     - the locked limits and a LEF
     - one line on standard output, the LEF SIZE width against the row's maximum
   * - ``char``
     - the extracted netlist, the stick file and the kit's models
     - the ngspice deck, its log and the .char result in one folder
   * - ``liberty``
     - the .char results and each cell's LEF
     - the Liberty file of one corner
   * - ``compare``
     - our cell's and its nearest kit cell's netlists, the stick file, and our Liberty for the point (or ``--slew`` and ``--load``)
     - the ngspice deck of both cells and its log in one folder, and the .cmp result beside it
   * - ``verilog``
     - the tt Liberty file and the stick file
     - the Verilog model
   * - ``datasheet``
     - the stick file, CDL, LEF, topology fragment, both Liberty files, the kit's Liberty and LEF, and the .cmp results of both corners
     - the datasheet of one cell
   * - ``library``
     - the same sources for each cell
     - the library page
   * - ``stagebound``
     - a Liberty file, a chain deck, the cells' netlist and the deck's ngspice log
     - the stage figures on standard output

``width`` compares the width of the LEF's SIZE with the maximum of the cell's width row. The sign-off reads the same row against the GDS bounding box, which adds the nwell overhang of 0.19 um on each side. That overhang is less than one site, so a cell meets the row by either reading exactly when it has no more sites than its nearest kit cell.

``check --mag`` and ``extract --mag`` read the lambda cases of ``tests/cases/lambda`` only. They refuse a .mag whose ``magscale`` line gives two different numbers, as the committed ``cells/CELL/CELL.mag`` does (``magscale 1 2``), and a SKY130 cell is given to them as GDS.

Exit status
-----------

.. list-table::
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - the command did its work, and what it judges passed
   * - 1
     - the command ran, and the design failed what it judges: ``check`` found a violation, ``extract`` found a mismatch with the CDL, or ``width`` found the cell over its row
   * - 2
     - the command could not do its work: a usage error, a missing, garbled or inconsistent input, a failed write, or a simulation that failed or could not be read

Only ``check``, ``extract`` and ``width`` judge the design, so the other subcommands exit with 0 or 2. A failure prints one message on standard error, of the form ``whorl SUBCOMMAND: FILE:LINE: what`` where the place is known. A usage error (an unknown option, an option given twice, a missing option or value, or an argument the subcommand does not take) names the problem and then prints the subcommand's usage line::

   $ whorl lef --rules rules/sky130_hs.rules --stick cells/xor2_1/xor2_1.stick --out build/views/xor2_1/xor2_1.lef
   whorl lef: missing option --gds
   usage: whorl lef --rules RULES --stick STICK --gds GDS --out LEF

Outputs
-------

Every output is written after the command's inputs are read, and a failed run leaves each output as it was before the run. A regular file is written in full to a temporary file beside it and renamed over it only when the whole text is written, so no reader ever sees part of a file and no earlier output is removed. A symbolic link is followed, its target is replaced, and the link stays a link. A device or a fifo is written in place. A descriptor's name (``/dev/stdout``, ``/dev/fd/N``) is written through that descriptor, which the command shares with the shell that started it, so ``--out /dev/stdout`` behaves as a redirection does.

A write cut short, by a full disk or a file-size limit (``ulimit -f``), is a failed run with status 2. ``whorl`` ignores the signal SIGXFSZ, so that the limit fails the write instead of ending the process in the middle of it.

A command with several outputs writes them one after another, so a failure in a later one leaves the earlier ones new. ``compact`` writes the GDS, then the .mag, then its report. The Makefile therefore makes the GDS and the .mag one grouped target, and when the command fails, make deletes each of the two that the run changed. ``char`` writes its deck before it starts ngspice, which writes the log itself, and writes the .char result only after the log has been read.
