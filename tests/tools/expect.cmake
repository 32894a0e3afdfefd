# expect(status regex command...): in a script (cmake -P), the command must exit with status and
# print what matches
function(expect status pattern)
  execute_process(COMMAND ${ARGN} RESULT_VARIABLE code OUTPUT_VARIABLE out ERROR_VARIABLE err)
  message("${out}${err}")
  if(NOT code STREQUAL "${status}")
    message(FATAL_ERROR "exit status ${code}, expected ${status}")
  endif()
  if(NOT "${out}${err}" MATCHES "${pattern}")
    message(FATAL_ERROR "the output does not say '${pattern}'")
  endif()
endfunction()
