# run as a script (cmake -P), this file runs one whorl command and judges its exit code,
# the count of errors by rule of a check, and a pattern of its output
if(CMAKE_SCRIPT_MODE_FILE)
  string(REPLACE "|" ";" arguments "${ARGS}")
  execute_process(COMMAND ${WHORL} ${arguments}
    RESULT_VARIABLE code OUTPUT_VARIABLE output ERROR_VARIABLE errors)
  message("${output}${errors}")
  if(NOT code STREQUAL "${EXIT}")
    list(GET arguments 0 subcommand)
    message(FATAL_ERROR "whorl ${subcommand} exited with ${code}, expected ${EXIT}")
  endif()

  if(DEFINED TOTAL)
    string(REGEX MATCHALL "[^\n]+" lines "${output}")
    list(LENGTH lines count)
    math(EXPR violations "${count} - 1")
    if(NOT output MATCHES "(^|\n)${TOTAL} errors\n$" OR NOT violations EQUAL TOTAL)
      message(FATAL_ERROR "expected ${TOTAL} errors, the report holds ${violations} lines before its last")
    endif()
    string(REPLACE "," ";" counts "${COUNTS}")
    foreach(entry ${counts})
      string(REPLACE "=" ";" pair "${entry}")
      list(GET pair 0 rule)
      list(GET pair 1 wanted)
      string(REPLACE "." "\\." pattern "${rule}")
      string(REGEX MATCHALL "(^|\n)${pattern} [^\n]*" found "${output}")
      list(LENGTH found seen)
      if(NOT seen EQUAL wanted)
        message(FATAL_ERROR "expected ${wanted} errors of rule ${rule}, found ${seen}")
      endif()
    endforeach()
  endif()

  if(DEFINED MATCH AND NOT "${output}${errors}" MATCHES "${MATCH}")
    message(FATAL_ERROR "output does not match '${MATCH}'")
  endif()
  if(DEFINED REPORT)
    file(READ ${REPORT} written)
    if(NOT written STREQUAL output)
      message(FATAL_ERROR "${REPORT} differs from the printed report")
    endif()
  endif()
  return()
endif()

set(check_script ${CMAKE_CURRENT_LIST_FILE})
set(check_run ${CMAKE_BINARY_DIR}/run/check)
set(check_lambda ${CMAKE_SOURCE_DIR}/tests/cases/lambda)
set(check_lambda_rules ${CMAKE_SOURCE_DIR}/rules/scmos_lambda.rules)
set(check_sky_rules ${CMAKE_SOURCE_DIR}/rules/sky130_hs.rules)
file(MAKE_DIRECTORY ${check_run}/xor2_li1_gap)

# name exit arguments [TOTAL n] [COUNTS rule=n,...] [MATCH regex] [REPORT file]
function(check_case name exit arguments)
  cmake_parse_arguments(PARSE_ARGV 3 case "" "TOTAL;COUNTS;MATCH;REPORT" "")
  set(options -DWHORL=$<TARGET_FILE:whorl> "-DARGS=${arguments}" -DEXIT=${exit})
  if(DEFINED case_TOTAL)
    list(APPEND options -DTOTAL=${case_TOTAL} "-DCOUNTS=${case_COUNTS}")
  endif()
  if(DEFINED case_MATCH)
    list(APPEND options "-DMATCH=${case_MATCH}")
  endif()
  if(DEFINED case_REPORT)
    list(APPEND options -DREPORT=${case_REPORT})
  endif()
  add_test(NAME ${name} COMMAND ${CMAKE_COMMAND} ${options} -P ${check_script})
endfunction()

# the worked inverter of the reference document and its three edits
check_case(check.lambda.inverter 0 "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/inverter.mag"
  TOTAL 0)
check_case(check.lambda.poly_space 1 "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/poly_space.mag"
  TOTAL 1 COUNTS 3.2=1 MATCH "3\\.2 poly measured 1 rule 2 lambda")
check_case(check.lambda.thin_output 1 "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/thin_output.mag"
  TOTAL 3 COUNTS 7.1=1,7.3=2)
check_case(check.lambda.no_drain_contact 0
  "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/no_drain_contact.mag" TOTAL 0)
check_case(check.lambda.report 1
  "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/thin_output.mag|--report|${check_run}/thin_output.rpt"
  TOTAL 3 COUNTS 7.1=1,7.3=2 REPORT ${check_run}/thin_output.rpt)

# unusable input stops with exit 2 and says why
check_case(check.garbled_rules 2 "check|--rules|${check_lambda}/garbled.rules|--mag|${check_lambda}/inverter.mag"
  MATCH "garbled\\.rules:5: expected KEY VALUE KIT_RULE SOURCE")
check_case(check.garbled_mag 2 "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/garbled.mag"
  MATCH "garbled\\.mag:4: rect needs 4 coordinates")
check_case(check.empty_mag 2 "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/empty.mag"
  MATCH "empty\\.mag: empty layout")
check_case(check.missing_mag 2 "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/nokit.mag"
  MATCH "nokit\\.mag: cannot open")
check_case(check.missing_gds 2 "check|--rules|${check_sky_rules}|--gds|${check_run}/nokit.gds"
  MATCH "nokit\\.gds")
check_case(check.project_mag 2 "check|--rules|${check_sky_rules}|--mag|${CMAKE_SOURCE_DIR}/cells/xor2_1/xor2_1.mag"
  MATCH "^whorl check: [^\n]*xor2_1\\.mag:[0-9]+: magscale 1 2 is not read, --mag takes the lambda cases only\n$")
check_case(check.no_layout 2 "check|--rules|${check_lambda_rules}" MATCH "usage: whorl check")
check_case(check.two_layouts 2
  "check|--rules|${check_lambda_rules}|--mag|${check_lambda}/inverter.mag|--gds|${check_run}/nokit.gds"
  MATCH "usage: whorl check")

# the drawn cells as tests/readback_cells.cmake compacts them
foreach(cell xor2_1 xnor2_1 xor3_1 eq2_1)
  set(cell_gds ${CMAKE_BINARY_DIR}/run/cells/${cell}/${cell}.gds)
  check_case(check.cells.${cell} 0 "check|--rules|${check_sky_rules}|--gds|${cell_gds}" TOTAL 0)
  set_tests_properties(check.cells.${cell} PROPERTIES FIXTURES_REQUIRED cells_${cell})
endforeach()

# the li1 gap fault planted in a copy of xor2_1: li.3 at 0.16 um and nothing else
if(DEFINED ENV{PYTHON_EXE} AND NOT "$ENV{PYTHON_EXE}" STREQUAL "")
  set(check_python $ENV{PYTHON_EXE})
else()
  set(check_python ${CMAKE_COMMAND} -E false)
endif()
set(check_gap ${check_run}/xor2_li1_gap/xor2_1.gds)
add_test(NAME check.fault.xor2_li1_gap.copy
  COMMAND ${CMAKE_COMMAND} -E copy ${CMAKE_BINARY_DIR}/run/cells/xor2_1/xor2_1.gds ${check_gap})
set_tests_properties(check.fault.xor2_li1_gap.copy PROPERTIES
  FIXTURES_REQUIRED cells_xor2_1 FIXTURES_SETUP check_gap_copy)
add_test(NAME check.fault.xor2_li1_gap.plant
  COMMAND ${check_python} ${CMAKE_SOURCE_DIR}/tests/faults/xor2_li1_gap.py ${check_gap})
set_tests_properties(check.fault.xor2_li1_gap.plant PROPERTIES
  FIXTURES_REQUIRED check_gap_copy FIXTURES_SETUP check_gap_planted)
check_case(check.fault.xor2_li1_gap 1 "check|--rules|${check_sky_rules}|--gds|${check_gap}"
  TOTAL 1 COUNTS li.3=1 MATCH "li\\.3 li1 measured 0\\.16 rule 0\\.17 um")
set_tests_properties(check.fault.xor2_li1_gap PROPERTIES FIXTURES_REQUIRED check_gap_planted)
