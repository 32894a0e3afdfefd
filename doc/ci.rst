Continuous integration
======================

``.ci/run`` installs GoogleTest from Debian's packages where it is missing,
runs ``make test`` and then ``make``, prints ``signoff/pending`` and fails when
either command fails, which ``make`` does on SIGNOFF FAIL. ``make`` prints the
time of each of its stages, and ``.ci/run`` those of apt-get, ``make test`` and
the whole run.

The run must end within 60 minutes on a machine of 2 cores. Each issue that
adds a stage times the run on a fresh clone with an empty HOME under
``taskset -c 0,1``::

   git clone . "$(mktemp -d)/whorlgen" && cd "$_"
   HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

Times on 2 cores
----------------

The run of commit 755e56f, with the four drawn cells and the proof block,
took 1152 s in all, 19.2 of the specification's 60 minutes. The run of commit
ebe41ac, with the four cells and no block, took 971 s, and that of commit
5a89ffe, with xor2_1 and xnor2_1 alone, 372 s. Other jobs ran on the
machine's other cores during the runs of 755e56f and ebe41ac (load average 4
to 5 on 8 cores), so their figures are upper bounds.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - 755e56f, s
     - ebe41ac, s
     - 5a89ffe, s
     - budget on 2 cores, min
   * - apt-get
     - GoogleTest, already installed on this machine
     - 0
     - 0
     - 0
     - with the build
   * - ``make test``
     - the CMake build of ``whorl`` and the unit tests, then every ctest case
       (735 at 755e56f, 647 at ebe41ac, 583 at 5a89ffe)
     - 356
     - 299
     - 263
     - 5
   * - ``make tools``, ``make check``
     - compaction, writing, precheck and comparison of every drawn cell
     - 0
     - 2
     - 1
     - 2
   * - ``make views-built``
     - ``signoff extract``, characterisation at tt and ss, LEF, Liberty,
       Verilog and datasheets
     - 318
     - 368
     - 49
     - 12 (tt) and 15 (ss, beside the flows)
   * - ``make block``
     - the proof block through the flow, its master check, stream and shape
       count
     - 160
     -
     -
     - with the ss characterisation
   * - ``signoff run``
     - the whole sign-off of ``signoff/whorlgen.toml`` with its faults and
       the routed check of the proof block
     - 317
     - 302
     - 58
     - 15

``make test`` took 356 s against its budget of 300 s in the loaded run of
755e56f. The build takes about 3 minutes of it on 2 cores.

Characterisation grows with the side states: one full 7 by 7 run at one
corner takes 20.2 to 22.7 s for xor2_1 and xnor2_1, 96.8 to 98.2 s for xor3_1
(12 side states) and 113.0 to 121.4 s for eq2_1 (16 side states and 16 held
edges), each on one core (``whorl char`` as ``make views`` ran it on commit
80f93a1, eight runs side by side).

hamcmp with its kit-only twin and the kit comparison decks are not built
yet, so their stages (8 and 2 minutes of the budget, and two of the three
flow runs beside the ss characterisation) have no time here;
``plan:ci:time`` on ``signoff/pending`` stands until they do.
In a fresh clone outside the project's own folder, the sign-off finds no lock
to compare and reports its lock check as not applicable.
