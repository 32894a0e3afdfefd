set(block_cases ${CMAKE_SOURCE_DIR}/tests/cases/block)
set(block_run ${CMAKE_BINARY_DIR}/run/block)
set(block_python $ENV{PYTHON_EXE})
if(block_python STREQUAL "")
  set(block_python python3)
endif()
set(block_cells xor2_1 xnor2_1 xor3_1 eq2_1)
set(block_platform $ENV{FLOW_HOME}/platforms/sky130hs)
file(MAKE_DIRECTORY ${block_run})

# a missing tool fails its tests, never skips them
find_program(block_iverilog iverilog)
find_program(block_vvp vvp)
find_program(block_openroad openroad)
set(block_missing ${CMAKE_BINARY_DIR}/block_missing.cmake)
file(WRITE ${block_missing} "message(FATAL_ERROR \"\${missing} is not found\")\n")
foreach(tool iverilog vvp openroad)
  if(NOT block_${tool})
    set(block_${tool} ${CMAKE_COMMAND} -Dmissing=${tool} -P ${block_missing})
  endif()
endforeach()

# the committed netlist is what its generator writes, with every cell at least twice
add_test(NAME block.netlist.generate
  COMMAND ${block_python} block/proof/proof_netlist.py --out ${block_run}/proof.v --counts
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(block.netlist.generate PROPERTIES
  PASS_REGULAR_EXPRESSION "^eq2_1 15\nxnor2_1 7\nxor2_1 70\nxor3_1 150\ntotal 242\nports 174 in, 29 out\n$")
add_test(NAME block.netlist.committed
  COMMAND ${CMAKE_COMMAND} -E compare_files ${block_run}/proof.v block/proof/proof.v
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(block.netlist.generate PROPERTIES FIXTURES_SETUP block_netlist)
set_tests_properties(block.netlist.committed PROPERTIES FIXTURES_REQUIRED block_netlist)
expect_exit(block.netlist.unwritable 2 "proof_netlist: [^\n]*absent/proof.v: No such file or directory"
  COMMAND ${block_python} block/proof/proof_netlist.py --out ${block_run}/absent/proof.v)

# the netlist on the cells' Verilog models against the code and the comparator
add_test(NAME block.netlist.compile
  COMMAND ${block_iverilog} -g2012 -o ${block_run}/proof_tb.vvp block/proof/proof_tb.v block/proof/proof.v
          cells/xor2_1/xor2_1.v cells/xnor2_1/xnor2_1.v cells/xor3_1/xor3_1.v cells/eq2_1/eq2_1.v
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(block.netlist.compile PROPERTIES FIXTURES_SETUP block_bench)
expect_exit(block.netlist.simulate 0 "proof tb: pass, 4608 vectors" COMMAND ${block_vvp} -n ${block_run}/proof_tb.vvp)
set_tests_properties(block.netlist.simulate PROPERTIES FIXTURES_REQUIRED block_bench)

# databases of one instance of each master, for the check of the final database's masters
set(block_lefs ${block_platform}/lef/sky130_fd_sc_hs.tlef ${block_platform}/lef/sky130_fd_sc_hs_merged.lef
    ${block_cases}/nokit.lef)
foreach(cell ${block_cells})
  list(APPEND block_lefs ${CMAKE_SOURCE_DIR}/cells/${cell}/${cell}.lef)
endforeach()
set(block_kept sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__fill_2
    sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_8)
string(REPLACE ";" " " block_lef_list "${block_lefs}")
function(block_database name)
  string(REPLACE ";" " " masters "${ARGN}")
  add_test(NAME block.masters.db.${name}
    COMMAND ${CMAKE_COMMAND} -E env "CASE_LEFS=${block_lef_list}" "CASE_MASTERS=${masters}"
            CASE_ODB=${block_run}/${name}.odb ${block_openroad} -no_init -no_splash -exit ${block_cases}/make_db.tcl)
  set_tests_properties(block.masters.db.${name} PROPERTIES FIXTURES_SETUP block_db_${name})
endfunction()
# name status regex database: check the database made by block_database
function(block_masters name status match database)
  expect_exit(block.masters.${name} ${status} "${match}"
    COMMAND ${block_python} block/proof/check_masters.py --odb ${database} --cells ${block_cells} ${ARGN})
endfunction()

block_database(pass ${block_cells} ${block_cells} ${block_kept})
block_masters(pass 0 "\nxor3_1 +xor3_1 +2\ntotal +13\n$" ${block_run}/pass.odb)
set_tests_properties(block.masters.pass PROPERTIES FIXTURES_REQUIRED block_db_pass)

# kit cells other than tap and fill, including the fill diode and the other taps
foreach(kit buf_1 conb_1 fill_diode_2 tap_1 tapvgnd_1)
  block_database(${kit} ${block_cells} ${block_kept} sky130_fd_sc_hs__${kit})
  block_masters(${kit} 1 "check_masters: [^\n]*${kit}.odb: sky130_fd_sc_hs__${kit} is a kit cell other than tap and fill \\(1 instances\\)"
    ${block_run}/${kit}.odb)
  set_tests_properties(block.masters.${kit} PROPERTIES FIXTURES_REQUIRED block_db_${kit})
endforeach()

block_database(nokit ${block_cells} nokit_inv)
block_masters(nokit 1 "nokit_inv is neither a library cell nor the kit's tap or fill \\(1 instances\\)" ${block_run}/nokit.odb)
set_tests_properties(block.masters.nokit PROPERTIES FIXTURES_REQUIRED block_db_nokit)

block_database(unplaced xor2_1 xnor2_1 xor3_1 ${block_kept})
block_masters(unplaced 1 "unplaced.odb: eq2_1 is not placed" ${block_run}/unplaced.odb)
set_tests_properties(block.masters.unplaced PROPERTIES FIXTURES_REQUIRED block_db_unplaced)

# databases that can't be read
block_masters(missing 2 "check_masters: [^\n]*absent.odb: the database does not exist" ${block_run}/absent.odb)
block_masters(garbled 2 "check_masters: [^\n]*garbled.odb: database file is not an OpenDB Database"
  ${block_cases}/garbled.odb)
add_test(NAME block.masters.db.truncated
  COMMAND ${block_python} -c "import sys; open(sys.argv[2], 'wb').write(open(sys.argv[1], 'rb').read()[:4000])"
          ${block_run}/pass.odb ${block_run}/truncated.odb)
set_tests_properties(block.masters.db.truncated PROPERTIES FIXTURES_REQUIRED block_db_pass FIXTURES_SETUP block_db_truncated)
block_masters(truncated 2 "check_masters: [^\n]*truncated.odb: \\[ERROR ORD-0054\\] odb file [^\n]* is invalid" ${block_run}/truncated.odb)
set_tests_properties(block.masters.truncated PROPERTIES FIXTURES_REQUIRED block_db_truncated)
add_test(NAME block.masters.db.libraries_only
  COMMAND ${CMAKE_COMMAND} -E env "CASE_LEFS=${block_lef_list}" CASE_ODB=${block_run}/libraries_only.odb
          ${block_openroad} -no_init -no_splash -exit ${block_cases}/libraries_only.tcl)
set_tests_properties(block.masters.db.libraries_only PROPERTIES FIXTURES_SETUP block_db_libraries_only)
block_masters(libraries_only 2 "libraries_only.odb: the database holds no block" ${block_run}/libraries_only.odb)
set_tests_properties(block.masters.libraries_only PROPERTIES FIXTURES_REQUIRED block_db_libraries_only)
block_masters(no_openroad 2 "check_masters: [^\n]*absent/openroad: " ${block_run}/pass.odb --openroad ${block_run}/absent/openroad)
set_tests_properties(block.masters.no_openroad PROPERTIES FIXTURES_REQUIRED block_db_pass)

# a listing that ends in a crash, is garbled or counts fewer instances than it has
block_masters(crash 2 "check_masters: [^\n]*pass.odb: openroad exited with status -11 before the listing ended"
  ${block_run}/pass.odb --openroad ${block_cases}/openroad_crash.sh)
block_masters(listing_garbled 2 "check_masters: [^\n]*pass.odb: unparsed line from the listing: masters: master xor2_1 xor2_1 two"
  ${block_run}/pass.odb --openroad ${block_cases}/openroad_garbled.sh)
block_masters(listing_short 2 "check_masters: [^\n]*pass.odb: the listing counts 2 instances of 3"
  ${block_run}/pass.odb --openroad ${block_cases}/openroad_short.sh)
set_tests_properties(block.masters.crash block.masters.listing_garbled block.masters.listing_short PROPERTIES
  FIXTURES_REQUIRED block_db_pass)
