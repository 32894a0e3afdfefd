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

The run of commit 5a89ffe took 372 s in all.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - time, s
     - budget on 2 cores, min
   * - apt-get
     - GoogleTest, already installed on this machine
     - 0
     - with the build
   * - ``make test``
     - the CMake build of ``whorl`` and the unit tests, then 583 ctest cases
     - 263
     - 5
   * - ``make tools``, ``make check``
     - compaction, writing, precheck and comparison of xor2_1 and xnor2_1
     - 1
     - 2
   * - ``make views-built``
     - ``signoff extract``, characterisation at tt and ss, LEF, Liberty,
       Verilog and datasheets
     - 49
     - 12 (tt) and 15 (ss, beside the flows)
   * - ``signoff run``
     - the whole sign-off of ``signoff/whorlgen.toml`` with its three faults
     - 58
     - 15

The proof block, hamcmp with its kit-only twin and the kit comparison decks
are not built yet, so their stages (15, 8 and 2 minutes of the budget) have
no time here; ``plan:ci:time`` on ``signoff/pending`` stands until they do.
In a fresh clone outside the project's own folder, the sign-off finds no lock
to compare and reports its lock check as not applicable.
