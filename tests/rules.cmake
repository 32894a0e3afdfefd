set(rules_python "$ENV{PYTHON_EXE}")
if(NOT rules_python OR NOT EXISTS "${rules_python}")
  message(FATAL_ERROR "PYTHON_EXE is not set or names no file; the rule table tests run tools/rules_gen.py with it")
endif()

set(rules_generator ${CMAKE_SOURCE_DIR}/tools/rules_gen.py)
set(rules_table ${CMAKE_SOURCE_DIR}/rules/sky130_hs.rules)
set(rules_work ${CMAKE_BINARY_DIR}/rules_test)
set(rules_damage ${CMAKE_SOURCE_DIR}/tests/cases/rules/damage_kit.py)
file(MAKE_DIRECTORY ${rules_work})

# committed table against a fresh run
add_test(NAME rules_generate
  COMMAND ${rules_python} ${rules_generator} -o ${rules_work}/sky130_hs.rules
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(rules_generate PROPERTIES FIXTURES_SETUP rules_generated)
add_test(NAME rules_current
  COMMAND ${CMAKE_COMMAND} -E compare_files ${rules_table} ${rules_work}/sky130_hs.rules)
set_tests_properties(rules_current PROPERTIES FIXTURES_REQUIRED rules_generated)

expect_exit(rules_check 0 "46 rules agree with"
  COMMAND ${rules_python} ${rules_generator} --check ${rules_table})

expect_exit(rules_check_stale_value 1 "licon_gate_space: table has 55 \\(licon.11\\), the decks give 50"
  COMMAND ${rules_python} ${rules_generator} --check ${CMAKE_SOURCE_DIR}/tests/cases/rules/check_stale.rules)

# missing kit
expect_exit(rules_check_nokit 1 "rules_gen: error: cannot read \\$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
  COMMAND ${CMAKE_COMMAND} -E env PDK_ROOT=${rules_work}/nokit
    ${rules_python} ${rules_generator} --check ${rules_table})

expect_exit(rules_check_pdk_root_unset 1 "rules_gen: error: PDK_ROOT is not set"
  COMMAND ${CMAKE_COMMAND} -E env --unset=PDK_ROOT
    ${rules_python} ${rules_generator} --check ${rules_table})

expect_exit(rules_generate_nokit_platform 1 "rules_gen: error: cannot read \\$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
  COMMAND ${CMAKE_COMMAND} -E env FLOW_HOME=${rules_work}/nokit
    ${rules_python} ${rules_generator} -o -)

# damaged copies of the kit: case, mode, exit status, expected output
set(rules_damage_cases
  "klayout_m1_2_wide|--check|1|met1_space \\(m1.2\\): the kit's decks disagree: 140 from [^ ]*sky130A.tech:met1.2, 145 from [^ ]*sky130A_mr.drc:m1.2"
  "magic_m1_2_wide|--check|1|met1_space \\(m1.2\\): the kit's decks disagree: 145 from [^ ]*sky130A.tech:met1.2, 140 from [^ ]*sky130A_mr.drc:m1.2"
  "klayout_li_3_garbled|--check|1|sky130A_mr.drc:[0-9]+: no value in li.3"
  "magic_no_sc_licon_11|--check|1|licon_gate_space: no spacing rule \\(licon.11\\)"
  "magic_no_drc|--check|1|sky130A.tech: no drc section with rules"
  "tracks_y_pitch|-o|1|make_tracks.tcl li1 pitches 480, 375 differ from"
  "npc_xnor_bottom_1300|-o|0|npc_y0 +1300 +template"
  "npc_xnor_bottom_1310|-o|1|sky130_fd_sc_hs__nand2_1 at \\(185,1300.355,1470\\) lies outside the npc band 1310..1730"
  "npc_xor_bottom_1200|-o|0|npc_y0 +1230 +template"
  "npc_xnor_top_1700|-o|0|npc_y1 +1700 +template"
  "npc_xor_top_1800|-o|0|npc_y1 +1785 +template")

foreach(entry ${rules_damage_cases})
  string(REPLACE "|" ";" fields "${entry}")
  list(GET fields 0 case)
  list(GET fields 1 mode)
  list(GET fields 2 status)
  list(GET fields 3 expected)
  if(mode STREQUAL "--check")
    set(arguments --check ${rules_table})
  else()
    set(arguments -o -)
  endif()

  add_test(NAME rules_damage_${case}
    COMMAND ${rules_python} ${rules_damage} ${case} ${rules_work}/${case})
  set_tests_properties(rules_damage_${case} PROPERTIES FIXTURES_SETUP rules_kit_${case})

  expect_exit(rules_kit_${case} ${status} "${expected}"
    COMMAND ${CMAKE_COMMAND} -E env PDK_ROOT=${rules_work}/${case}/pdk FLOW_HOME=${rules_work}/${case}/flow
      ${rules_python} ${rules_generator} ${arguments})
  set_tests_properties(rules_kit_${case} PROPERTIES FIXTURES_REQUIRED rules_kit_${case})
endforeach()

# lengths that must be positive and enclosures that must not be negative, read through
# whorl check and whorl compact; the runner of tests/check.cmake judges exit code and output
set(rules_runner ${CMAKE_SOURCE_DIR}/tests/check.cmake)
set(rules_cell_gds ${CMAKE_BINARY_DIR}/run/cells/xor2_1/xor2_1.gds)
set(rules_stick ${CMAKE_SOURCE_DIR}/cells/xor2_1/xor2_1.stick)
file(MAKE_DIRECTORY ${rules_work}/compact)

# name table exit [CHECK_ONLY] [MATCH regex]
function(rules_value_case name table exit)
  cmake_parse_arguments(PARSE_ARGV 3 case "CHECK_ONLY" "MATCH" "")
  set(match)
  if(DEFINED case_MATCH)
    set(match "-DMATCH=${case_MATCH}")
  endif()
  add_test(NAME rules_value.${name}.check
    COMMAND ${CMAKE_COMMAND} -DWHORL=$<TARGET_FILE:whorl> -DEXIT=${exit} ${match}
            "-DARGS=check|--rules|${table}|--gds|${rules_cell_gds}" -P ${rules_runner})
  set_tests_properties(rules_value.${name}.check PROPERTIES FIXTURES_REQUIRED cells_xor2_1)
  if(case_CHECK_ONLY)
    return()
  endif()
  add_test(NAME rules_value.${name}.compact
    COMMAND ${CMAKE_COMMAND} -DWHORL=$<TARGET_FILE:whorl> -DEXIT=${exit} ${match}
            "-DARGS=compact|--rules|${table}|--stick|${rules_stick}|--gds|${rules_work}/compact/${name}.gds|--mag|${rules_work}/compact/${name}.mag"
            -P ${rules_runner})
endfunction()

foreach(entry "negative_space|li_space|-170" "zero_space|li_space|0" "zero_width|li_width|0")
  string(REPLACE "|" ";" fields "${entry}")
  list(GET fields 0 case)
  list(GET fields 1 key)
  list(GET fields 2 value)
  rules_value_case(${case} ${CMAKE_SOURCE_DIR}/tests/cases/rules/${case}.rules 2
    MATCH "whorl [a-z]+: [^\n]*/${case}\\.rules:3: ${key}: value ${value} must be more than 0 nm")
endforeach()
rules_value_case(negative_enclosure ${CMAKE_SOURCE_DIR}/tests/cases/rules/negative_enclosure.rules 2
  MATCH "whorl [a-z]+: [^\n]*/negative_enclosure\\.rules:3: li_mcon_enclosure: value -5 must be 0 or more nm")

# copies of the committed table with one value changed: the issue's negative li.3 in a whole table,
# and the least legal value of a spacing, a width, an area and the enclosure that the kit sets at 0.
# The least values are read by check alone, because the compactor draws li1 from half of li_width
# and refuses the half of 5 nm as off the grid.
file(READ ${rules_table} rules_text)
set_property(DIRECTORY APPEND PROPERTY CMAKE_CONFIGURE_DEPENDS ${rules_table})
foreach(entry "whole_negative_space|li_space|-170|2" "least_space|li_space|5|0" "least_width|li_width|5|0"
              "least_area|li_min_area|1|0" "zero_enclosure|li_mcon_enclosure|0|0")
  string(REPLACE "|" ";" fields "${entry}")
  list(GET fields 0 case)
  list(GET fields 1 key)
  list(GET fields 2 value)
  list(GET fields 3 exit)
  string(REGEX REPLACE "\n${key} +[-0-9]+ " "\n${key} ${value} " edited "${rules_text}")
  if(edited STREQUAL rules_text)
    message(FATAL_ERROR "${rules_table} has no line for ${key}")
  endif()
  file(WRITE ${rules_work}/${case}.rules "${edited}")
  if(exit STREQUAL "0")
    rules_value_case(${case} ${rules_work}/${case}.rules 0 CHECK_ONLY)
  else()
    rules_value_case(${case} ${rules_work}/${case}.rules ${exit}
      MATCH "whorl [a-z]+: [^\n]*/${case}\\.rules:[0-9]+: ${key}: value ${value} must be more than 0 nm")
  endif()
endforeach()

# the committed table without licon.4, which the precheck measures
string(REGEX REPLACE "\nlicon_npc_space [^\n]*" "" rules_without_npc_space "${rules_text}")
if(rules_without_npc_space STREQUAL rules_text)
  message(FATAL_ERROR "${rules_table} has no line for licon_npc_space")
endif()
file(WRITE ${rules_work}/without_licon_npc_space.rules "${rules_without_npc_space}")
rules_value_case(without_licon_npc_space ${rules_work}/without_licon_npc_space.rules 2
  MATCH "without_licon_npc_space\\.rules: missing required keys: licon_npc_space \\(technology sky130\\)")
