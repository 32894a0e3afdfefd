# characterisation: the short window of finding 7, the hand calculations,
# and the Liberty read back by OpenSTA and Yosys
find_program(charz_signoff signoff)
find_program(charz_sta sta)
find_program(charz_yosys yosys)
# the hand calculations run in the Python of the other tests; without it they fail
set(charz_python $ENV{PYTHON_EXE})
if(NOT charz_python)
  set(charz_python ${CMAKE_COMMAND} -E false)
endif()

set(charz_run ${CMAKE_BINARY_DIR}/run/charz)
set(charz_project ${charz_run}/project)
set(charz_netlist ${charz_project}/build/extracted/xor2_1.spice)
set(charz_lib ${charz_run}/whorlgen__tt_025C_1v80.lib)
set(charz_cases ${CMAKE_CURRENT_SOURCE_DIR}/cases/charz)
file(MAKE_DIRECTORY ${charz_project}/build/gds ${charz_project}/signoff ${charz_run}/lef)

# a project of its own, so that signoff extract writes into the build folder
file(WRITE ${charz_project}/signoff/charz.toml
  "kind = \"cells\"\nkit = \"sky130\"\n[library]\ncells = [\"xor2_1\"]\n"
  "layout = \"build/gds/{cell}.gds\"\nschematic = \"${CMAKE_SOURCE_DIR}/cells/{cell}/{cell}.cdl\"\n")

add_test(NAME charz.compact
  COMMAND $<TARGET_FILE:whorl> compact --rules rules/sky130_hs.rules --stick cells/xor2_1/xor2_1.stick
          --gds ${charz_project}/build/gds/xor2_1.gds --mag ${charz_run}/xor2_1.mag --report ${charz_run}/xor2_1.rpt
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
add_test(NAME charz.extract
  COMMAND ${charz_signoff} extract signoff/charz.toml xor2_1
  WORKING_DIRECTORY ${charz_project})
set_tests_properties(charz.compact PROPERTIES FIXTURES_SETUP charz_gds)
set_tests_properties(charz.extract PROPERTIES FIXTURES_REQUIRED charz_gds FIXTURES_SETUP charz_netlist)

# the slowest slew and heaviest load, with a window far too short and then with the usual one
set(charz_point --cell xor2_1 --corner tt_025C_1v80 --netlist ${charz_netlist} --stick cells/xor2_1/xor2_1.stick
    --slews 1.5 --loads 0.0636)
expect_exit(charz.short_window 2 "failed measure|off its rail"
  COMMAND $<TARGET_FILE:whorl> char ${charz_point} --out ${charz_run}/short --settle-scale 0.02)
add_test(NAME charz.usual_window
  COMMAND $<TARGET_FILE:whorl> char ${charz_point} --out ${charz_run}/usual
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(charz.short_window charz.usual_window PROPERTIES FIXTURES_REQUIRED charz_netlist)

# a small grid whose points are points of the full one, and a cell with held side states
add_test(NAME charz.xor2_1
  COMMAND $<TARGET_FILE:whorl> char --cell xor2_1 --corner tt_025C_1v80 --netlist ${charz_netlist}
          --stick cells/xor2_1/xor2_1.stick --slews 0.0585,0.2963 --loads 0.004,0.016 --out ${charz_run}/tt/xor2_1
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(charz.xor2_1 PROPERTIES FIXTURES_REQUIRED charz_netlist FIXTURES_SETUP charz_results)
add_test(NAME charz.nand2_1
  COMMAND $<TARGET_FILE:whorl> char --cell nand2_1 --corner tt_025C_1v80 --netlist ${charz_cases}/nand2_1.spice
          --stick ${charz_cases}/nand2_1.stick --slews 0.0585,0.2963 --loads 0.004,0.016 --out ${charz_run}/tt/nand2_1
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
add_test(NAME charz.lefs
  COMMAND ${CMAKE_COMMAND} -E copy cells/xor2_1/xor2_1.lef ${charz_cases}/nand2_1.lef ${charz_run}/lef
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(charz.nand2_1 charz.lefs PROPERTIES FIXTURES_SETUP charz_results)
add_test(NAME charz.liberty
  COMMAND $<TARGET_FILE:whorl> liberty --corner tt_025C_1v80 --out ${charz_lib} --lef ${charz_run}/lef/{cell}.lef
          ${charz_run}/tt/xor2_1 ${charz_run}/tt/nand2_1
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(charz.liberty PROPERTIES FIXTURES_REQUIRED charz_results FIXTURES_SETUP charz_liberty)

string(REPLACE ";" "|" command "${charz_sta};-no_init;-no_splash;${charz_cases}/read_liberty.tcl")
add_test(NAME charz.opensta
  COMMAND ${CMAKE_COMMAND} "-DCOMMAND=${command}" "-DMESSAGE=cells 2" "-DREFUSE=[Ww]arning|[Ee]rror"
          -P ${CMAKE_SOURCE_DIR}/tests/tools/expect_clean.cmake)
set_tests_properties(charz.opensta PROPERTIES ENVIRONMENT CHARZ_LIB=${charz_lib})
string(REPLACE ";" "|" command "${charz_yosys};-p;read_liberty -lib ${charz_lib}")
add_test(NAME charz.yosys
  COMMAND ${CMAKE_COMMAND} "-DCOMMAND=${command}" "-DMESSAGE=Imported 2 cell types" "-DREFUSE=[Ww]arning|ERROR"
          -P ${CMAKE_SOURCE_DIR}/tests/tools/expect_clean.cmake)

# gate area times the kit's oxide capacitance, and a plain deck at one table point
foreach(pin A B)
  add_test(NAME charz.capacitance.${pin}
    COMMAND ${charz_python} ${charz_cases}/hand.py capacitance ${charz_netlist} ${charz_lib} xor2_1 ${pin})
endforeach()
add_test(NAME charz.delay_point
  COMMAND ${charz_python} ${charz_cases}/hand.py delay ${charz_cases}/xor2_1_point.sp ${charz_netlist} ${charz_lib}
          ${charz_run}/point)
set_tests_properties(charz.opensta charz.yosys charz.capacitance.A charz.capacitance.B charz.delay_point
  PROPERTIES FIXTURES_REQUIRED "charz_liberty;charz_netlist")

# inputs that cannot be characterised
expect_exit(charz.unknown_corner 2 "unknown corner nokit_tt"
  COMMAND $<TARGET_FILE:whorl> char --cell xor2_1 --corner nokit_tt --netlist ${charz_cases}/nand2_1.spice --stick cells/xor2_1/xor2_1.stick --out ${charz_run}/nokit)
expect_exit(charz.other_netlist 2 "no .subckt xor2_1"
  COMMAND $<TARGET_FILE:whorl> char --cell xor2_1 --corner tt_025C_1v80 --netlist ${charz_cases}/nand2_1.spice --stick cells/xor2_1/xor2_1.stick --out ${charz_run}/other)

# ngspice's output replayed from a case, for the reader's bounds on measured times;
# the window of these cases ends at 2.315 ns
set(charz_replay ${charz_cases}/replay)
set(charz_replay_point --cell nand2_1 --corner tt_025C_1v80 --netlist ${charz_cases}/nand2_1.spice
    --stick ${charz_cases}/nand2_1.stick --slews 0.0585 --loads 0.004)
foreach(case_and_message
    "past_stop|line 3: the delay of edge 1 ends at 1 s, past the run's stop time"
    "just_past|line 3: the delay of edge 2 ends at 2.316e-09 s, past the run's stop time"
    "negative_time|line 4: a window time is below zero")
  string(REPLACE "|" ";" case_and_message "${case_and_message}")
  list(GET case_and_message 0 case)
  list(GET case_and_message 1 message)
  expect_exit(charz.replay.${case} 2 "${message}"
    COMMAND $<TARGET_FILE:whorl> char ${charz_replay_point} --out ${charz_run}/replay/${case})
endforeach()
add_test(NAME charz.replay.at_stop
  COMMAND $<TARGET_FILE:whorl> char ${charz_replay_point} --out ${charz_run}/replay/at_stop
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
foreach(case past_stop just_past negative_time at_stop)
  set_tests_properties(charz.replay.${case} PROPERTIES
    ENVIRONMENT CHARZ_REPLAY=${charz_replay}/nand2_1_${case}.out
    ENVIRONMENT_MODIFICATION PATH=path_list_prepend:${charz_replay})
endforeach()

# result files with a value below zero
foreach(case_and_message
    "delay|nand2_1_negative_delay.char:15: arc A 1 cell_rise holds -0.0584567 ns at slew 0 load 0, not above zero"
    "transition|nand2_1_negative_transition.char:24: arc B 1 fall_transition holds -0.0367735 ns at slew 0 load 0, not above zero"
    "capacitance|nand2_1_negative_capacitance.char:10: the capacitance of B is -0.00181738611 pF, not above zero")
  string(REPLACE "|" ";" case_and_message "${case_and_message}")
  list(GET case_and_message 0 case)
  list(GET case_and_message 1 message)
  expect_exit(charz.result.negative_${case} 2 "${message}"
    COMMAND $<TARGET_FILE:whorl> liberty --corner tt_025C_1v80 --out ${charz_run}/negative_${case}.lib
            --lef ${charz_cases}/{cell}.lef ${charz_cases}/nand2_1_negative_${case}.char)
endforeach()

# the committed libraries, read by OpenSTA and Yosys without a warning
foreach(corner tt_025C_1v80 ss_100C_1v60)
  set(library ${CMAKE_SOURCE_DIR}/lib/whorlgen__${corner}.lib)
  string(REPLACE ";" "|" command "${charz_sta};-no_init;-no_splash;${charz_cases}/read_liberty.tcl")
  add_test(NAME charz.committed.opensta.${corner}
    COMMAND ${CMAKE_COMMAND} "-DCOMMAND=${command}" "-DMESSAGE=cells 4" "-DREFUSE=[Ww]arning|[Ee]rror"
            -P ${CMAKE_SOURCE_DIR}/tests/tools/expect_clean.cmake)
  set_tests_properties(charz.committed.opensta.${corner} PROPERTIES ENVIRONMENT CHARZ_LIB=${library})
  string(REPLACE ";" "|" command "${charz_yosys};-p;read_liberty -lib ${library}")
  add_test(NAME charz.committed.yosys.${corner}
    COMMAND ${CMAKE_COMMAND} "-DCOMMAND=${command}" "-DMESSAGE=Imported 4 cell types" "-DREFUSE=[Ww]arning|ERROR"
            -P ${CMAKE_SOURCE_DIR}/tests/tools/expect_clean.cmake)
endforeach()

# cells of three and four inputs from their schematics, on the small grid: a
# timing group for every sensitising side state, the slowest of each sense
# without a condition, and eq2_1's held edges as internal power on the input
set(charz_wide_lib ${charz_run}/whorlgen_wide__tt_025C_1v80.lib)
foreach(cell xor3_1 eq2_1)
  add_test(NAME charz.${cell}
    COMMAND $<TARGET_FILE:whorl> char --cell ${cell} --corner tt_025C_1v80 --netlist ${charz_cases}/${cell}.spice
            --stick ${charz_cases}/${cell}.stick --slews 0.0585,0.2963 --loads 0.004,0.016 --out ${charz_run}/tt/${cell}
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
  set_tests_properties(charz.${cell} PROPERTIES FIXTURES_SETUP charz_wide_results)
endforeach()
add_test(NAME charz.wide.liberty
  COMMAND $<TARGET_FILE:whorl> liberty --corner tt_025C_1v80 --out ${charz_wide_lib} --lef ${charz_cases}/{cell}.lef
          ${charz_run}/tt/xor3_1 ${charz_run}/tt/eq2_1
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(charz.wide.liberty PROPERTIES FIXTURES_REQUIRED charz_wide_results FIXTURES_SETUP charz_wide_liberty)
foreach(cell_and_counts "xor3_1|6|0" "eq2_1|6|4")
  string(REPLACE "|" ";" cell_and_counts "${cell_and_counts}")
  list(GET cell_and_counts 0 cell)
  list(GET cell_and_counts 1 timing_groups)
  list(GET cell_and_counts 2 held_edges)
  add_test(NAME charz.wide.groups.${cell}
    COMMAND ${charz_python} ${charz_cases}/groups.py ${charz_wide_lib} ${charz_cases}/${cell}.stick ${timing_groups} ${held_edges})
  set_tests_properties(charz.wide.groups.${cell} PROPERTIES FIXTURES_REQUIRED charz_wide_liberty)
endforeach()
string(REPLACE ";" "|" command "${charz_sta};-no_init;-no_splash;${charz_cases}/read_liberty.tcl")
add_test(NAME charz.wide.opensta
  COMMAND ${CMAKE_COMMAND} "-DCOMMAND=${command}" "-DMESSAGE=cells 2" "-DREFUSE=[Ww]arning|[Ee]rror"
          -P ${CMAKE_SOURCE_DIR}/tests/tools/expect_clean.cmake)
set_tests_properties(charz.wide.opensta PROPERTIES ENVIRONMENT CHARZ_LIB=${charz_wide_lib})
string(REPLACE ";" "|" command "${charz_yosys};-p;read_liberty -lib ${charz_wide_lib}")
add_test(NAME charz.wide.yosys
  COMMAND ${CMAKE_COMMAND} "-DCOMMAND=${command}" "-DMESSAGE=Imported 2 cell types" "-DREFUSE=[Ww]arning|ERROR"
          -P ${CMAKE_SOURCE_DIR}/tests/tools/expect_clean.cmake)
set_tests_properties(charz.wide.opensta charz.wide.yosys PROPERTIES FIXTURES_REQUIRED charz_wide_liberty)
