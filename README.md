# whorlgen

whorlgen is a library of area-first XOR, XNOR, parity and compare standard
cells for SKY130, drawn on the sky130_fd_sc_hs template (3.33 um rows, 0.48 um
sites) so that its cells abut the kit's cells and route in one block with
them. Every cell starts as a stick file and a CDL schematic. The project's
tool `whorl` compacts the stick file into GDS and a Magic layout under the
rules of `rules/sky130_hs.rules`, checks and extracts it, writes the LEF
abstract, and characterises the cells into Liberty, Verilog and datasheets. The
cells drawn so far are xor2_1, xnor2_1, xor3_1 and eq2_1.

## Commands

On a fresh machine of the project's kind, these two commands do all the
set-up and build the tools with CMake:

| command | what it does |
| --- | --- |
| `make` | the main job: builds the tools, runs `make check`, builds every view under `build/` (layouts, LEF, the sign-off's extraction, characterisation at both corners, Liberty, Verilog, datasheets), places and routes the proof block (`make block`), then runs `signoff run signoff/whorlgen.toml` |
| `make test` | builds the tools and runs ctest: unit tests, read-back tests, the lambda inverter cases, the rule-table, characterisation, view and command-line tests |

Both start with `make setup`, which installs what the build and the tests
need where it is missing: GoogleTest from Debian's packages with `apt-get`
(googletest and libgtest-dev), and the klayout module into `$PYTHON_EXE` with
`pip`. It prints what it is about to install, and why, before it runs either.

`make test` runs the listed misses first. A listed miss is a test case of a
known failure that is kept in the suite: it carries the ctest label `miss`,
`make test` runs it and prints its result without failing, and it has its
row on `signoff/pending`. When no listed miss exists, `make test` prints
`test: no listed misses`. Every other test must pass.

On 2 cores, `time taskset -c 0,1 make test JOBS=2` in a fresh clone of commit
3ac093f took 3 min 50 s: about 2 min 50 s to configure and build the tools,
and 63 s of ctest for 478 tests.

`make check` runs the precheck (`whorl check`) and the comparison of the
extracted layout with the CDL (`whorl extract`) on every drawn cell, and
`make` stops if either fails. `make build/gds/CELL.gds` compacts and writes one
cell and runs nothing else, because it is the build of every layout fault.

`make views` copies the views built under `build/views` into their committed
places (`cells/CELL/CELL.mag`, `.lef` and `.v`, `lib/whorlgen__CORNER.lib`,
`doc/cells/CELL.rst` and `doc/library.rst`). Run it before a commit. Neither
`make` nor CI runs it, so that the sign-off's rebuilt check compares the
committed files with fresh ones and a stale commit fails.

## Tools the project needs

The machine provides Magic, Netgen, KLayout (with the klayout module in
`$PYTHON_EXE`), ngspice, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130
kit under `$PDK_ROOT`, CMake, GNU make 4.3 or later (the Makefile uses grouped
targets) and a C++17 compiler. The tests also run OpenSTA (`sta`) and Yosys,
which read the characterised Liberty, Icarus Verilog (`iverilog` and `vvp`),
which simulates the Verilog model, and `signoff extract`, which makes the
netlist of the characterisation tests (charz.extract). A missing tool fails
its tests.

The project is signed off by the machine's `signoff` command, which the project
needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which
CI prints on every run. No release is cut while that list holds a row.

## Layout of the repository

| folder | contents |
| --- | --- |
| `cells/CELL` | `CELL.stick`, `CELL.cdl` and `CELL.topology.rst`, the datasheet's topology fragment (sources); `CELL.mag`, `CELL.lef` and `CELL.v` (built, copied by `make views`) |
| `lib` | the Liberty files at tt_025C_1v80 and ss_100C_1v60 (built, copied by `make views`) |
| `rules` | `sky130_hs.rules`, written by `tools/rules_gen.py` from the kit's decks and the sky130hs platform, and `scmos_lambda.rules`, the lambda rules of the inverter cases |
| `benches` | the chain benches of the sign-off's spec rows, and the side-state study |
| `src` | the C++ sources of `whorl` |
| `signoff` | the sign-off configuration, the locked limits and the pending list |
| `tests` | unit tests, read-back tests, test cases and the deliberate test bugs under `tests/faults` |
| `doc` | the reference manual in reStructuredText, from `doc/index.rst`; `doc/cells` holds the datasheets |
