set(views_cases ${CMAKE_SOURCE_DIR}/tests/cases/views)
set(views_run ${CMAKE_BINARY_DIR}/run/views)
set(views_case_tt ${views_cases}/whorlgen_case__tt_025C_1v80.lib)
set(views_case_ss ${views_cases}/whorlgen_case__ss_100C_1v60.lib)
set(views_kit_lib $ENV{FLOW_HOME}/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib)
set(views_kit_lef $ENV{FLOW_HOME}/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef)
file(MAKE_DIRECTORY ${views_run})

# a missing Icarus fails the simulation tests, never skips them
find_program(views_iverilog iverilog)
find_program(views_vvp vvp)
set(views_missing ${CMAKE_BINARY_DIR}/views_missing.cmake)
file(WRITE ${views_missing} "message(FATAL_ERROR \"\${missing} is not found\")\n")
if(NOT views_iverilog OR NOT views_vvp)
  set(views_iverilog ${CMAKE_COMMAND} -Dmissing=iverilog -P ${views_missing})
  set(views_vvp ${CMAKE_COMMAND} -Dmissing=vvp -P ${views_missing})
endif()

# model of the case library, compiled with and without supply ports and simulated with its delays
add_test(NAME views.verilog.case
  COMMAND $<TARGET_FILE:whorl> verilog --lib ${views_case_tt} --stick cells/xor2_1/xor2_1.stick
          --out ${views_run}/xor2_1.v
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(views.verilog.case PROPERTIES FIXTURES_SETUP views_model)
add_test(NAME views.verilog.power_pins
  COMMAND ${views_iverilog} -g2012 -DUSE_POWER_PINS -o ${views_run}/power_pins.vvp ${views_run}/xor2_1.v)
add_test(NAME views.verilog.compile
  COMMAND ${views_iverilog} -g2012 -gspecify -o ${views_run}/tb.vvp ${views_cases}/xor2_1_tb.v ${views_run}/xor2_1.v)
set_tests_properties(views.verilog.power_pins views.verilog.compile PROPERTIES FIXTURES_REQUIRED views_model)
set_tests_properties(views.verilog.compile PROPERTIES FIXTURES_SETUP views_bench)
add_test(NAME views.verilog.delays COMMAND ${views_vvp} -n ${views_run}/tb.vvp)
set_tests_properties(views.verilog.delays PROPERTIES FIXTURES_REQUIRED views_bench
  PASS_REGULAR_EXPRESSION "views tb: pass" FAIL_REGULAR_EXPRESSION "views tb: fail")

# garbled and truncated Liberty fail with exit status 2, the file and the line
whorl_case(views.verilog.garbled 2 ERR "^whorl verilog: [^\n]*garbled.lib:31: cell_rise value '0.1O990' is not a number\n$"
  QUIET OUT ARGS verilog --lib ${views_cases}/garbled.lib --stick cells/xor2_1/xor2_1.stick --out ${views_run}/garbled.v)
whorl_case(views.verilog.truncated 2 ERR
  "^whorl verilog: [^\n]*truncated.lib:31: the file ends inside the arguments of 'values'\n$"
  QUIET OUT ARGS verilog --lib ${views_cases}/truncated.lib --stick cells/xor2_1/xor2_1.stick --out ${views_run}/truncated.v)

# datasheet and library page of the case, beside the kit's cell
add_test(NAME views.datasheet.case
  COMMAND $<TARGET_FILE:whorl> datasheet --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl
          --lef cells/xor2_1/xor2_1.lef --lib-tt ${views_case_tt} --lib-ss ${views_case_ss}
          --kit-lib ${views_kit_lib} --kit-lef ${views_kit_lef} --out ${views_run}/xor2_1.rst
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
whorl_case(views.datasheet.missing 2 ERR "^whorl datasheet: the ss Liberty [^ ]*absent.lib does not exist\n$" QUIET OUT
  ARGS datasheet --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl --lef cells/xor2_1/xor2_1.lef
       --lib-tt ${views_case_tt} --lib-ss ${views_cases}/absent.lib --kit-lib ${views_kit_lib} --kit-lef ${views_kit_lef}
       --out ${views_run}/missing.rst)
add_test(NAME views.library.case
  COMMAND $<TARGET_FILE:whorl> library --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl
          --lef cells/xor2_1/xor2_1.lef --lib-tt ${views_case_tt} --lib-ss ${views_case_ss}
          --kit-lib ${views_kit_lib} --kit-lef ${views_kit_lef} --out ${views_run}/library.rst
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
