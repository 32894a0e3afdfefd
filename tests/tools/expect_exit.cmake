# cmake -DCOMMAND="a|b|c" -DMESSAGE=regex [-DSTATUS=n] -P expect_exit.cmake
# the command must exit with STATUS (2, unusable input, unless given) and its output match MESSAGE
string(REPLACE "|" ";" command "${COMMAND}")
if(NOT DEFINED STATUS)
  set(STATUS 2)
endif()
execute_process(COMMAND ${command} RESULT_VARIABLE status OUTPUT_VARIABLE output ERROR_VARIABLE output)
message("${output}")
if(NOT status STREQUAL "${STATUS}")
  message(FATAL_ERROR "expected exit status ${STATUS}, got ${status}")
endif()
if(NOT output MATCHES "${MESSAGE}")
  message(FATAL_ERROR "the output does not say '${MESSAGE}'")
endif()
