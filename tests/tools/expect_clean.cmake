# cmake -DCOMMAND="a|b|c" -DMESSAGE=regex -DREFUSE=regex -P expect_clean.cmake
# the command must exit 0, say MESSAGE and print nothing that matches REFUSE
string(REPLACE "|" ";" command "${COMMAND}")
execute_process(COMMAND ${command} RESULT_VARIABLE status OUTPUT_VARIABLE output ERROR_VARIABLE output)
message("${output}")
if(NOT status EQUAL 0)
  message(FATAL_ERROR "expected exit status 0, got ${status}")
endif()
if(NOT output MATCHES "${MESSAGE}")
  message(FATAL_ERROR "the output does not say '${MESSAGE}'")
endif()
if(output MATCHES "${REFUSE}")
  message(FATAL_ERROR "the output holds '${CMAKE_MATCH_0}'")
endif()
