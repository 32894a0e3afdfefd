# cmake -DCOMMAND="a|b|c" -DMESSAGE=regex -P expect_failure.cmake
# the command must exit 2 and say what failed
string(REPLACE "|" ";" command "${COMMAND}")
execute_process(COMMAND ${command} RESULT_VARIABLE status OUTPUT_VARIABLE output ERROR_VARIABLE output)
message("${output}")
if(NOT status EQUAL 2)
  message(FATAL_ERROR "expected exit status 2, got ${status}")
endif()
if(NOT output MATCHES "${MESSAGE}")
  message(FATAL_ERROR "the output does not say '${MESSAGE}'")
endif()
