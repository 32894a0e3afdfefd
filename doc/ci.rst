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

The run of commit 4f33e7d, with the four drawn cells, the kit comparison
decks and the proof block, took 1092 s in all, 18.2 of the specification's 60
minutes, with no other job on the machine. Earlier runs: commit 755e56f (the
four cells and the proof block, without the kit comparison) took 1152 s,
commit ebe41ac (the four cells) 971 s, both with other jobs on the machine's
other cores (load average 4 to 5 on 8 cores), and commit 5a89ffe (xor2_1 and
xnor2_1) 372 s.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - 4f33e7d, s
     - 755e56f, s
     - budget on 2 cores, min
   * - apt-get
     - GoogleTest, already installed on this machine
     - 0
     - 0
     - with the build
   * - ``make test``
     - the CMake build of ``whorl`` and the unit tests, then every ctest case
       (842 at 4f33e7d, 735 at 755e56f)
     - 392
     - 356
     - 5
   * - ``make tools``, ``make check``
     - compaction, writing, precheck and comparison of every drawn cell
     - 1
     - 0
     - 2
   * - ``make views-built``
     - ``signoff extract``, characterisation at tt and ss, the kit's cells
       cut and extracted, the side-by-side decks at both corners, LEF,
       Liberty, Verilog and datasheets
     - 288
     - 318
     - 12 (tt), 15 (ss, beside the flows) and 2 (kit decks)
   * - ``make block``
     - the proof block through the flow, its master check, stream and shape
       count
     - 140
     - 160
     - with the ss characterisation
   * - ``signoff run``
     - the whole sign-off of ``signoff/whorlgen.toml`` with its faults and
       the routed check of the proof block
     - 271
     - 317
     - 15

``make test`` took 392 s against its row of 5 minutes, of which the build is
about 3 minutes, so it stands on ``signoff/pending`` as
``plan:ci:test_budget``. The whole run is within its 60 minutes.

Characterisation grows with the side states: one full 7 by 7 run at one
corner takes 20.2 to 22.7 s for xor2_1 and xnor2_1, 96.8 to 98.2 s for xor3_1
(12 side states) and 113.0 to 121.4 s for eq2_1 (16 side states and 16 held
edges), each on one core (``whorl char`` as ``make views`` ran it on commit
80f93a1, eight runs side by side).

hamcmp with its kit-only twin is not built yet, so its stages (8 minutes of
the budget, and two of the three flow runs beside the ss characterisation)
have no time here;
``plan:ci:time`` on ``signoff/pending`` stands until they do.
In a fresh clone outside the project's own folder, the sign-off finds no lock
to compare and reports its lock check as not applicable.
