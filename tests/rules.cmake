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

add_test(NAME rules_check
  COMMAND ${rules_python} ${rules_generator} --check ${rules_table}
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(rules_check PROPERTIES
  PASS_REGULAR_EXPRESSION "46 rules agree with")

add_test(NAME rules_check_stale_value
  COMMAND ${rules_python} ${rules_generator} --check ${CMAKE_SOURCE_DIR}/tests/cases/rules/check_stale.rules
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(rules_check_stale_value PROPERTIES
  PASS_REGULAR_EXPRESSION "licon_gate_space: table has 55 \\(licon.11\\), the decks give 50")

# missing kit
add_test(NAME rules_check_nokit
  COMMAND ${CMAKE_COMMAND} -E env PDK_ROOT=${rules_work}/nokit
    ${rules_python} ${rules_generator} --check ${rules_table}
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(rules_check_nokit PROPERTIES
  PASS_REGULAR_EXPRESSION "rules_gen: error: cannot read \\$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech")

add_test(NAME rules_check_pdk_root_unset
  COMMAND ${CMAKE_COMMAND} -E env --unset=PDK_ROOT
    ${rules_python} ${rules_generator} --check ${rules_table}
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(rules_check_pdk_root_unset PROPERTIES
  PASS_REGULAR_EXPRESSION "rules_gen: error: PDK_ROOT is not set")

add_test(NAME rules_generate_nokit_platform
  COMMAND ${CMAKE_COMMAND} -E env FLOW_HOME=${rules_work}/nokit
    ${rules_python} ${rules_generator} -o -
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(rules_generate_nokit_platform PROPERTIES
  PASS_REGULAR_EXPRESSION "rules_gen: error: cannot read \\$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef")

# damaged copies of the kit: case, mode, expected output
set(rules_damage_cases
  "klayout_m1_2_wide|--check|met1_space \\(m1.2\\): the kit's decks disagree: 140 from [^ ]*sky130A.tech:met1.2, 145 from [^ ]*sky130A_mr.drc:m1.2"
  "magic_m1_2_wide|--check|met1_space \\(m1.2\\): the kit's decks disagree: 145 from [^ ]*sky130A.tech:met1.2, 140 from [^ ]*sky130A_mr.drc:m1.2"
  "klayout_li_3_garbled|--check|sky130A_mr.drc:[0-9]+: no value in li.3"
  "magic_no_sc_licon_11|--check|licon_gate_space: no spacing rule \\(licon.11\\)"
  "magic_no_drc|--check|sky130A.tech: no drc section with rules"
  "tracks_y_pitch|-o|make_tracks.tcl li1 pitches 480, 375 differ from"
  "npc_xnor_bottom_1300|-o|npc_y0 +1300 +template"
  "npc_xnor_bottom_1310|-o|sky130_fd_sc_hs__nand2_1 at \\(185,1300.355,1470\\) lies outside the npc band 1310..1730"
  "npc_xor_bottom_1200|-o|npc_y0 +1230 +template"
  "npc_xnor_top_1700|-o|npc_y1 +1700 +template"
  "npc_xor_top_1800|-o|npc_y1 +1785 +template")

foreach(entry ${rules_damage_cases})
  string(REPLACE "|" ";" fields "${entry}")
  list(GET fields 0 case)
  list(GET fields 1 mode)
  list(GET fields 2 expected)
  if(mode STREQUAL "--check")
    set(arguments --check ${rules_table})
  else()
    set(arguments -o -)
  endif()

  add_test(NAME rules_damage_${case}
    COMMAND ${rules_python} ${rules_damage} ${case} ${rules_work}/${case})
  set_tests_properties(rules_damage_${case} PROPERTIES FIXTURES_SETUP rules_kit_${case})

  add_test(NAME rules_kit_${case}
    COMMAND ${CMAKE_COMMAND} -E env PDK_ROOT=${rules_work}/${case}/pdk FLOW_HOME=${rules_work}/${case}/flow
      ${rules_python} ${rules_generator} ${arguments}
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
  set_tests_properties(rules_kit_${case} PROPERTIES
    FIXTURES_REQUIRED rules_kit_${case}
    PASS_REGULAR_EXPRESSION "${expected}")
endforeach()
