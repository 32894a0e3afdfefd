set(views_cases ${CMAKE_SOURCE_DIR}/tests/cases/views)
set(views_run ${CMAKE_BINARY_DIR}/run/views)
set(views_case_tt ${views_cases}/whorlgen_case__tt_025C_1v80.lib)
set(views_case_ss ${views_cases}/whorlgen_case__ss_100C_1v60.lib)
set(views_kit_lib $ENV{FLOW_HOME}/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib)
set(views_kit_lef $ENV{FLOW_HOME}/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef)
# the case's comparisons with a stand-in for the kit's cell, written by whorl compare at the case libraries' entries
set(views_case_compare --compare-tt ${views_cases}/xor2_1_case__tt_025C_1v80.cmp --compare-ss ${views_cases}/xor2_1_case__ss_100C_1v60.cmp)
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
          --lef cells/xor2_1/xor2_1.lef --topology cells/xor2_1/xor2_1.topology.rst --lib-tt ${views_case_tt}
          --lib-ss ${views_case_ss} --kit-lib ${views_kit_lib} --kit-lef ${views_kit_lef} ${views_case_compare} --out ${views_run}/xor2_1.rst
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
whorl_case(views.datasheet.missing 2 ERR "^whorl datasheet: the ss Liberty [^ ]*absent.lib does not exist\n$" QUIET OUT
  ARGS datasheet --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl --lef cells/xor2_1/xor2_1.lef
       --topology cells/xor2_1/xor2_1.topology.rst --lib-tt ${views_case_tt} --lib-ss ${views_cases}/absent.lib
       --kit-lib ${views_kit_lib} --kit-lef ${views_kit_lef} ${views_case_compare} --out ${views_run}/missing.rst)
whorl_case(views.datasheet.no_topology 2 ERR "^whorl datasheet: the topology fragment [^ ]*absent.topology.rst does not exist\n$"
  QUIET OUT
  ARGS datasheet --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl --lef cells/xor2_1/xor2_1.lef
       --topology ${views_cases}/absent.topology.rst --lib-tt ${views_case_tt} --lib-ss ${views_case_ss}
       --kit-lib ${views_kit_lib} --kit-lef ${views_kit_lef} ${views_case_compare} --out ${views_run}/no_topology.rst)
add_test(NAME views.library.case
  COMMAND $<TARGET_FILE:whorl> library --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl
          --lef cells/xor2_1/xor2_1.lef ${views_case_compare} --lib-tt ${views_case_tt} --lib-ss ${views_case_ss}
          --kit-lib ${views_kit_lib} --kit-lef ${views_kit_lef} --out ${views_run}/library.rst
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# every Liberty must be at the corner that it is read for
set(views_kit_hot $ENV{FLOW_HOME}/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib)
set(views_datasheet_sources datasheet --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl
    --lef cells/xor2_1/xor2_1.lef --topology cells/xor2_1/xor2_1.topology.rst --kit-lef ${views_kit_lef} ${views_case_compare})
set(views_tt_at_ss "whorlgen_case__ss_100C_1v60.lib:[0-9]+: the Liberty is at ss_100C_1v60 \\(1.6 V, 100 C\\), where --lib-tt needs tt_025C_1v80 \\(1.8 V, 25 C\\)")
set(views_ss_at_tt "whorlgen_case__tt_025C_1v80.lib:[0-9]+: the Liberty is at tt_025C_1v80 \\(1.8 V, 25 C\\), where --lib-ss needs ss_100C_1v60 \\(1.6 V, 100 C\\)")
foreach(case
    "datasheet_swapped|${views_tt_at_ss}|${views_datasheet_sources};--lib-tt;${views_case_ss};--lib-ss;${views_case_tt};--kit-lib;${views_kit_lib}"
    "datasheet_tt_twice|${views_ss_at_tt}|${views_datasheet_sources};--lib-tt;${views_case_tt};--lib-ss;${views_case_tt};--kit-lib;${views_kit_lib}"
    "datasheet_ss_twice|${views_tt_at_ss}|${views_datasheet_sources};--lib-tt;${views_case_ss};--lib-ss;${views_case_ss};--kit-lib;${views_kit_lib}"
    "datasheet_kit_hot|sky130_fd_sc_hs__tt_100C_1v80.lib:[0-9]+: the Liberty is at 1.8 V and 100 C, no corner of the project, where --kit-lib needs tt_025C_1v80|${views_datasheet_sources};--lib-tt;${views_case_tt};--lib-ss;${views_case_ss};--kit-lib;${views_kit_hot}"
    "library_swapped|${views_tt_at_ss}|library;--stick;cells/xor2_1/xor2_1.stick;--cdl;cells/xor2_1/xor2_1.cdl;--lef;cells/xor2_1/xor2_1.lef;${views_case_compare};--lib-tt;${views_case_ss};--lib-ss;${views_case_tt};--kit-lib;${views_kit_lib};--kit-lef;${views_kit_lef}"
    "verilog_ss|whorlgen_case__ss_100C_1v60.lib:[0-9]+: the Liberty is at ss_100C_1v60 \\(1.6 V, 100 C\\), where --lib needs tt_025C_1v80 \\(1.8 V, 25 C\\)|verilog;--lib;${views_case_ss};--stick;cells/xor2_1/xor2_1.stick"
    "stagebound_ss_lib|whorlgen__ss_100C_1v60.lib:[0-9]+: the Liberty is at ss_100C_1v60 \\(1.6 V, 100 C\\), where the run in [^ ]*xor2_chain_tt.out needs tt_025C_1v80 \\(1.8 V, 25 C\\)|stagebound;--lib;lib/whorlgen__ss_100C_1v60.lib;--deck;benches/xor2_chain.sp;--cells;cells/xor2_1/xor2_1.cdl;--log;${views_cases}/xor2_chain_tt.out;--chain;a;--chain;b;--floor-ps;50"
    "stagebound_ss_log|whorlgen__tt_025C_1v80.lib:[0-9]+: the Liberty is at tt_025C_1v80 \\(1.8 V, 25 C\\), where the run in [^ ]*xor2_chain_ss.out needs ss_100C_1v60 \\(1.6 V, 100 C\\)|stagebound;--lib;lib/whorlgen__tt_025C_1v80.lib;--deck;benches/xor2_chain.sp;--cells;cells/xor2_1/xor2_1.cdl;--log;${views_cases}/xor2_chain_ss.out;--chain;a;--chain;b;--floor-ps;50"
    "stagebound_no_corner|xor2_chain_no_corner.out: the log names no corner|stagebound;--lib;lib/whorlgen__tt_025C_1v80.lib;--deck;benches/xor2_chain.sp;--cells;cells/xor2_1/xor2_1.cdl;--log;${views_cases}/xor2_chain_no_corner.out;--chain;a;--chain;b;--floor-ps;50")
  string(REPLACE "|" ";" case "${case}")
  list(POP_FRONT case name message)
  if(name MATCHES "^(datasheet|library|verilog)")
    list(APPEND case --out ${views_run}/corner_${name})
  endif()
  expect_exit(views.corner.${name} 2 "${message}" COMMAND $<TARGET_FILE:whorl> ${case})
endforeach()

# a stage bench at its own corner, and a stage delay below zero
foreach(corner tt_025C_1v80 ss_100C_1v60)
  string(SUBSTRING ${corner} 0 2 process)
  add_test(NAME views.stagebound.${process}
    COMMAND $<TARGET_FILE:whorl> stagebound --lib lib/whorlgen__${corner}.lib --deck benches/xor2_chain.sp
            --cells cells/xor2_1/xor2_1.cdl --log ${views_cases}/xor2_chain_${process}.out --chain a --chain b --floor-ps 50
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
endforeach()
expect_exit(views.stagebound.negative_delay 2 "xor2_chain_negative.out:11: stage a2_second: the delay a2_second_ps is -129.359 ps, not above zero"
  COMMAND $<TARGET_FILE:whorl> stagebound --lib lib/whorlgen__tt_025C_1v80.lib --deck benches/xor2_chain.sp --cells cells/xor2_1/xor2_1.cdl --log ${views_cases}/xor2_chain_negative.out --chain a --chain b --floor-ps 50)

# a key given twice in one table of a limits file
expect_exit(views.width.repeated_key 2 "repeated_max.toml:9: max is given twice in one table \\(first on line 7\\)"
  COMMAND $<TARGET_FILE:whorl> width --limits ${views_cases}/repeated_max.toml --lef cells/xor2_1/xor2_1.lef --cell xor2_1)

# cells of three and four inputs: models, datasheets and chain benches read with the
# case libraries of xor3_1 and eq2_1, characterised from their schematics
set(views_wide_tt ${views_cases}/whorlgen_wide__tt_025C_1v80.lib)
set(views_wide_ss ${views_cases}/whorlgen_wide__ss_100C_1v60.lib)
set(views_charz ${CMAKE_SOURCE_DIR}/tests/cases/charz)
foreach(cell xor3_1 eq2_1)
  add_test(NAME views.verilog.${cell}
    COMMAND $<TARGET_FILE:whorl> verilog --lib ${views_wide_tt} --stick ${views_charz}/${cell}.stick --out ${views_run}/${cell}.v
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
  set_tests_properties(views.verilog.${cell} PROPERTIES FIXTURES_SETUP views_model_${cell})
  add_test(NAME views.verilog.power_pins.${cell}
    COMMAND ${views_iverilog} -g2012 -DUSE_POWER_PINS -o ${views_run}/power_pins_${cell}.vvp ${views_run}/${cell}.v)
  add_test(NAME views.verilog.compile.${cell}
    COMMAND ${views_iverilog} -g2012 -gspecify -o ${views_run}/${cell}_tb.vvp ${views_cases}/${cell}_tb.v ${views_run}/${cell}.v)
  set_tests_properties(views.verilog.power_pins.${cell} views.verilog.compile.${cell} PROPERTIES FIXTURES_REQUIRED views_model_${cell})
  set_tests_properties(views.verilog.compile.${cell} PROPERTIES FIXTURES_SETUP views_bench_${cell})
  string(REPLACE ";" "|" command "${views_vvp};-n;${views_run}/${cell}_tb.vvp")
  add_test(NAME views.verilog.delays.${cell}
    COMMAND ${CMAKE_COMMAND} "-DCOMMAND=${command}" "-DMESSAGE=views tb: pass" "-DREFUSE=views tb: fail"
            -P ${CMAKE_SOURCE_DIR}/tests/tools/expect_clean.cmake)
  set_tests_properties(views.verilog.delays.${cell} PROPERTIES FIXTURES_REQUIRED views_bench_${cell})

  add_test(NAME views.datasheet.${cell}
    COMMAND $<TARGET_FILE:whorl> datasheet --stick ${views_charz}/${cell}.stick --cdl cells/${cell}/${cell}.cdl
            --lef ${views_charz}/${cell}.lef --topology ${views_cases}/placeholder.topology.rst --lib-tt ${views_wide_tt}
            --lib-ss ${views_wide_ss} --kit-lib ${views_kit_lib} --kit-lef ${views_kit_lef}
            --compare-tt ${views_cases}/${cell}_wide__tt_025C_1v80.cmp --compare-ss ${views_cases}/${cell}_wide__ss_100C_1v60.cmp
            --out ${views_run}/${cell}.rst
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
endforeach()

# the chain benches of xor3_1 and eq2_1, run in plain ngspice on the schematics,
# against the case libraries; chain a0's nets are a0_0 to a0_8, so no net a0 exists
foreach(corner tt_025C_1v80 ss_100C_1v60)
  string(SUBSTRING ${corner} 0 2 process)
  whorl_case(views.stagebound.xor3_chain.${process} 0 OUT
    "^a1_load_ff = [0-9.]+\n.*\nc4_load_ff = [0-9.]+\n.*\nc_liberty_excess_pct = [-0-9.e]+\nc_liberty_shortfall_pct = [-0-9.e]+\n$"
    QUIET ERR
    ARGS stagebound --lib ${views_cases}/whorlgen_wide__${corner}.lib --deck benches/xor3_chain.sp
         --cells cells/xor3_1/xor3_1.cdl --log ${views_cases}/xor3_chain_${process}.out --chain a --chain b --chain c
         --floor-ps 50)
  whorl_case(views.stagebound.eq2_chain.${process} 0 OUT
    "^a0_1_load_ff = [0-9.]+\n.*\na1_4_second_excess_pct = [-0-9.e]+\n.*\nb1_liberty_excess_pct = [-0-9.e]+\nb1_liberty_shortfall_pct = [-0-9.e]+\n$"
    QUIET ERR
    ARGS stagebound --lib ${views_cases}/whorlgen_wide__${corner}.lib --deck benches/eq2_chain.sp
         --cells cells/eq2_1/eq2_1.cdl --log ${views_cases}/eq2_chain_${process}.out --chain a0 --chain a1 --chain b0
         --chain b1 --floor-ps 50)
endforeach()
whorl_case(views.stagebound.eq2_chain.no_net 2 ERR "^whorl stagebound: no cell drives net a0\n$" QUIET OUT
  ARGS stagebound --lib ${views_wide_tt} --deck benches/eq2_chain.sp --cells cells/eq2_1/eq2_1.cdl
       --log ${views_cases}/eq2_chain_tt.out --chain a --floor-ps 50)

# an output on no diffusion: the layout compacts, and its abstract fails with exit status 2
add_test(NAME views.lef.output_uncontacted.compact
  COMMAND $<TARGET_FILE:whorl> compact --rules rules/sky130_hs.rules --stick ${views_cases}/xor2_1_x_uncontacted.stick
          --gds ${views_run}/xor2_1_x_uncontacted.gds --mag ${views_run}/xor2_1_x_uncontacted.mag
          --report ${views_run}/xor2_1_x_uncontacted.rpt
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(views.lef.output_uncontacted.compact PROPERTIES FIXTURES_SETUP views_lef_uncontacted)
whorl_case(views.lef.output_uncontacted 2 ERR "^whorl lef: xor2_1: the output X touches no diffusion\n$" QUIET OUT
  ARGS lef --rules rules/sky130_hs.rules --stick ${views_cases}/xor2_1_x_uncontacted.stick
       --gds ${views_run}/xor2_1_x_uncontacted.gds --out ${views_run}/xor2_1_x_uncontacted.lef)
set_tests_properties(views.lef.output_uncontacted PROPERTIES FIXTURES_REQUIRED views_lef_uncontacted)

# the comparisons with the kit's cell: a missing kit Liberty, a missing or garbled
# comparison, and one of the other corner each stop the datasheet with exit status 2
set(views_datasheet_case datasheet --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl
    --lef cells/xor2_1/xor2_1.lef --topology cells/xor2_1/xor2_1.topology.rst --lib-tt ${views_case_tt}
    --lib-ss ${views_case_ss} --kit-lef ${views_kit_lef})
whorl_case(views.datasheet.no_kit_lib 2 ERR "^whorl datasheet: the kit Liberty [^ ]*absent.lib does not exist\n$" QUIET OUT
  ARGS ${views_datasheet_case} --kit-lib ${views_cases}/absent.lib ${views_case_compare} --out ${views_run}/no_kit_lib.rst)
whorl_case(views.library.no_kit_lib 2 ERR "^whorl library: the kit Liberty [^ ]*absent.lib does not exist\n$" QUIET OUT
  ARGS library --stick cells/xor2_1/xor2_1.stick --cdl cells/xor2_1/xor2_1.cdl --lef cells/xor2_1/xor2_1.lef
       ${views_case_compare} --lib-tt ${views_case_tt} --lib-ss ${views_case_ss} --kit-lib ${views_cases}/absent.lib
       --kit-lef ${views_kit_lef} --out ${views_run}/no_kit_lib_library.rst)
whorl_case(views.datasheet.no_compare 2 ERR "^whorl datasheet: the comparison [^ ]*absent.cmp does not exist\n$" QUIET OUT
  ARGS ${views_datasheet_case} --kit-lib ${views_kit_lib} --compare-tt ${views_cases}/absent.cmp
       --compare-ss ${views_cases}/xor2_1_case__ss_100C_1v60.cmp --out ${views_run}/no_compare.rst)
whorl_case(views.datasheet.compare_swapped 2 ERR
  "^whorl datasheet: [^\n]*xor2_1_case__ss_100C_1v60.cmp: the comparison is at ss_100C_1v60, where --compare-tt needs tt_025C_1v80\n$"
  QUIET OUT
  ARGS ${views_datasheet_case} --kit-lib ${views_kit_lib} --compare-tt ${views_cases}/xor2_1_case__ss_100C_1v60.cmp
       --compare-ss ${views_cases}/xor2_1_case__tt_025C_1v80.cmp --out ${views_run}/compare_swapped.rst)
add_test(NAME views.compare.garble
  COMMAND sh -c "sed -e '/^state kit A 1 /s/ 0\\.1/ 0.l/' \"$0\" > \"$1\" && ! cmp -s \"$0\" \"$1\""
          ${views_cases}/xor2_1_case__tt_025C_1v80.cmp ${views_run}/garbled.cmp)
set_tests_properties(views.compare.garble PROPERTIES FIXTURES_SETUP views_garbled_compare)
whorl_case(views.datasheet.garbled_compare 2 ERR "^whorl datasheet: [^\n]*garbled.cmp:23: cannot read '0.l[0-9]*'\n$" QUIET OUT
  ARGS ${views_datasheet_case} --kit-lib ${views_kit_lib} --compare-tt ${views_run}/garbled.cmp
       --compare-ss ${views_cases}/xor2_1_case__ss_100C_1v60.cmp --out ${views_run}/garbled_compare.rst)
set_tests_properties(views.datasheet.garbled_compare PROPERTIES FIXTURES_REQUIRED views_garbled_compare)
