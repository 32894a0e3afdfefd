# the side-by-side deck: our figures from it against our Liberty, a kit figure against
# a hand estimate, and the reader's and writer's limits on replayed output
set(compare_run ${CMAKE_BINARY_DIR}/run/compare)
set(compare_cases ${CMAKE_CURRENT_SOURCE_DIR}/cases/compare)
set(compare_python $ENV{PYTHON_EXE})
if(NOT compare_python)
  set(compare_python ${CMAKE_COMMAND} -E false)
endif()
file(MAKE_DIRECTORY ${compare_run})

# signoff's extraction of xor2_1 (the fixture of tests/charz.cmake) as both cells: the
# kit's column is a copy under the kit cell's name, made here and never committed
set(compare_standin ${compare_run}/standin__xor2_1.spice)
add_test(NAME compare.standin
  COMMAND sh -c "sed -e 's/^\\.subckt xor2_1 /.subckt sky130_fd_sc_hs__xor2_1 /' -e 's/^\\.ends xor2_1/.ends sky130_fd_sc_hs__xor2_1/' \"$0\" > \"$1\" && grep -q '^\\.subckt sky130_fd_sc_hs__xor2_1 ' \"$1\""
          ${charz_netlist} ${compare_standin})
set_tests_properties(compare.standin PROPERTIES FIXTURES_REQUIRED charz_netlist FIXTURES_SETUP compare_standin)

set(compare_result ${compare_run}/tt_025C_1v80/xor2_1.cmp)
add_test(NAME compare.xor2_1
  COMMAND $<TARGET_FILE:whorl> compare --cell xor2_1 --corner tt_025C_1v80 --stick cells/xor2_1/xor2_1.stick
          --netlist ${charz_netlist} --kit-netlist ${compare_standin} --lib-tt lib/whorlgen__tt_025C_1v80.lib
          --out ${compare_result}
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(compare.xor2_1 PROPERTIES FIXTURES_REQUIRED "charz_netlist;compare_standin" FIXTURES_SETUP compare_result)

# our column against lib/ within 2 %, both columns of one netlist equal, and the kit
# column's supply energy as X rises against C V2 of the load and of X
add_test(NAME compare.against_liberty
  COMMAND ${compare_python} ${compare_cases}/figures.py liberty ${compare_result} lib/whorlgen__tt_025C_1v80.lib xor2_1
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
add_test(NAME compare.same_netlist COMMAND ${compare_python} ${compare_cases}/figures.py same ${compare_result})
add_test(NAME compare.hand_energy COMMAND ${compare_python} ${compare_cases}/figures.py energy ${compare_result} ${compare_standin})
set_tests_properties(compare.against_liberty compare.same_netlist compare.hand_energy PROPERTIES FIXTURES_REQUIRED compare_result)

# inputs that cannot be compared
set(compare_point --cell xor2_1 --corner tt_025C_1v80 --stick cells/xor2_1/xor2_1.stick
    --netlist ${compare_cases}/xor2_1.spice --slew 0.1317 --load 0.016)
expect_exit(compare.no_kit_netlist 2 "^whorl compare: [^\n]*absent.spice: cannot open\n"
  COMMAND $<TARGET_FILE:whorl> compare ${compare_point} --kit-netlist ${compare_cases}/absent.spice --out ${compare_run}/absent.cmp)
expect_exit(compare.kit_netlist_of_ours 2 "^whorl compare: [^\n]*xor2_1.spice: no .subckt sky130_fd_sc_hs__xor2_1\n"
  COMMAND $<TARGET_FILE:whorl> compare ${compare_point} --kit-netlist ${compare_cases}/xor2_1.spice --out ${compare_run}/ours.cmp)
expect_exit(compare.slew_alone 2 "^whorl compare: give --slew and --load together\nusage: whorl compare "
  COMMAND $<TARGET_FILE:whorl> compare --cell xor2_1 --corner tt_025C_1v80 --stick cells/xor2_1/xor2_1.stick
          --netlist ${compare_cases}/xor2_1.spice --kit-netlist ${compare_cases}/standin__xor2_1.spice --slew 0.1317
          --out ${compare_run}/slew.cmp)
expect_exit(compare.ss_without_its_entry 2 "^whorl compare: missing option --lib-ss, which gives the entry at ss_100C_1v60\n"
  COMMAND $<TARGET_FILE:whorl> compare --cell xor2_1 --corner ss_100C_1v60 --stick cells/xor2_1/xor2_1.stick
          --netlist ${compare_cases}/xor2_1.spice --kit-netlist ${compare_cases}/standin__xor2_1.spice
          --lib-tt lib/whorlgen__tt_025C_1v80.lib --out ${compare_run}/ss.cmp)

# ngspice's output replayed from a case, by the stand-in of the characterisation's tests
set(compare_replay_point ${compare_point} --kit-netlist ${compare_cases}/standin__xor2_1.spice)
foreach(case_and_message
    "energy_below|sky130_fd_sc_hs__xor2_1: the energy of a rise and a fall of X with A and !B is -0\\.00[0-9]* fJ, not above zero"
    "leakage_zero|sky130_fd_sc_hs__xor2_1: the leakage in input state 00 is 0 nW, not above zero"
    "failed|line 4: failed measure: delay1_kit +failed!"
    "missing|missing point B 1 slew 0 load 0"
    "unreadable|line 6: unreadable value: point A 1 0 0 1E-10 "
    "off_rail|line 4: the output is off its rail at the end of edge 1 \\(1.7 V\\)")
  string(REPLACE "|" ";" case_and_message "${case_and_message}")
  list(GET case_and_message 0 case)
  list(GET case_and_message 1 message)
  expect_exit(compare.replay.${case} 2 "${message}"
    COMMAND $<TARGET_FILE:whorl> compare ${compare_replay_point} --out ${compare_run}/replay/${case}.cmp)
endforeach()
add_test(NAME compare.replay.energy_above
  COMMAND $<TARGET_FILE:whorl> compare ${compare_replay_point} --out ${compare_run}/replay/energy_above.cmp
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
foreach(case energy_below energy_above leakage_zero failed missing unreadable off_rail)
  set_tests_properties(compare.replay.${case} PROPERTIES
    ENVIRONMENT CHARZ_REPLAY=${compare_cases}/replay/xor2_1_${case}.out
    ENVIRONMENT_MODIFICATION PATH=path_list_prepend:${CMAKE_CURRENT_SOURCE_DIR}/cases/charz/replay)
endforeach()
