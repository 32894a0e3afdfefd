# the command line of whorl; run as a script (cmake -P), this file runs one whorl and judges
# its exit status and what it printed on one stream (ERR or OUT), the other stream to be empty
# when QUIET names it
if(CMAKE_SCRIPT_MODE_FILE)
  string(REPLACE "|" ";" arguments "${ARGS}")
  execute_process(COMMAND ${WHORL} ${arguments} RESULT_VARIABLE code OUTPUT_VARIABLE OUT ERROR_VARIABLE ERR)
  message("whorl ${ARGS}: ${code}\nstdout:\n${OUT}stderr:\n${ERR}")
  if(NOT "${code}" STREQUAL "${EXIT}")
    message(FATAL_ERROR "exit status '${code}', expected ${EXIT}")
  endif()
  if(NOT "${${STREAM}}" MATCHES "${MATCH}")
    message(FATAL_ERROR "std${STREAM} does not match '${MATCH}'")
  endif()
  if(DEFINED QUIET AND NOT "${${QUIET}}" STREQUAL "")
    message(FATAL_ERROR "std${QUIET} is not empty")
  endif()
  return()
endif()

# name exit stream regex [QUIET stream] [DIRECTORY folder] ARGS argument...
function(whorl_case name exit stream match)
  cmake_parse_arguments(PARSE_ARGV 4 case "" "QUIET;DIRECTORY" "ARGS")
  string(REPLACE ";" "|" arguments "${case_ARGS}")
  set(options -DWHORL=$<TARGET_FILE:whorl> "-DARGS=${arguments}" -DEXIT=${exit} -DSTREAM=${stream}
      "-DMATCH=${match}")
  if(DEFINED case_QUIET)
    list(APPEND options -DQUIET=${case_QUIET})
  endif()
  if(NOT DEFINED case_DIRECTORY)
    set(case_DIRECTORY ${CMAKE_SOURCE_DIR})
  endif()
  add_test(NAME ${name} COMMAND ${CMAKE_COMMAND} ${options} -P ${CMAKE_SOURCE_DIR}/tests/whorl.cmake
    WORKING_DIRECTORY ${case_DIRECTORY})
endfunction()

# the tool alone, its help, and a subcommand it does not have
whorl_case(whorl.none 2 ERR "^whorl: no subcommand given\nusage: whorl compact " QUIET OUT)
whorl_case(whorl.help 0 OUT "^usage: whorl compact .*\n +whorl stagebound [^\n]*\n$" QUIET ERR ARGS --help)
whorl_case(whorl.h 0 OUT "^usage: whorl compact .*\n +whorl stagebound [^\n]*\n$" QUIET ERR ARGS -h)
whorl_case(whorl.unknown_subcommand 2 ERR "^whorl: unknown subcommand 'compress'\nusage: whorl compact " QUIET OUT
  ARGS compress --rules rules/sky130_hs.rules)
whorl_case(whorl.help_mag 0 OUT "\n +whorl check --rules RULES \\(--gds GDS \\| --mag LAMBDA_CASE\\.mag\\)"
  ARGS --help)

# every subcommand through the one option parser, with its first option
set(whorl_first_options
  compact --rules check --rules extract --rules lef --rules width --limits char --cell liberty --corner compare --cell
  verilog --lib datasheet --stick library --lib-tt stagebound --lib)
while(whorl_first_options)
  list(POP_FRONT whorl_first_options command first)
  set(usage "\nusage: whorl ${command} [^\n]*\n$")
  whorl_case(whorl.${command}.help 0 OUT "^usage: whorl ${command} " QUIET ERR ARGS ${command} --help)
  whorl_case(whorl.${command}.unknown_option 2 ERR "^whorl ${command}: unknown option --colour${usage}" QUIET OUT
    ARGS ${command} --colour red)
  whorl_case(whorl.${command}.missing_option 2 ERR "^whorl ${command}: missing option ${first}${usage}" QUIET OUT
    ARGS ${command})
  whorl_case(whorl.${command}.twice 2 ERR "^whorl ${command}: option ${first} given twice${usage}" QUIET OUT
    ARGS ${command} ${first} a ${first} b)
  whorl_case(whorl.${command}.no_value 2 ERR "^whorl ${command}: option ${first} needs a value${usage}" QUIET OUT
    ARGS ${command} ${first})
  if(NOT command STREQUAL "liberty")
    whorl_case(whorl.${command}.stray 2 ERR "^whorl ${command}: unexpected argument 'stray'${usage}" QUIET OUT
      ARGS ${command} ${first} a stray)
  endif()
endwhile()

# liberty's folders are its arguments, at least one of them
whorl_case(whorl.liberty.no_folder 2 ERR "^whorl liberty: missing argument RESULT\nusage: whorl liberty " QUIET OUT
  ARGS liberty --corner tt_025C_1v80 --out nokit.lib)

# an option's value that looks like an option is taken as a missing value
whorl_case(whorl.lef.value_is_option 2 ERR "^whorl lef: option --rules needs a value\n" QUIET OUT
  ARGS lef --rules --stick cells/xor2_1/xor2_1.stick)
