# what a writer leaves behind; run as a script (cmake -P, STEP set), this file is also each test
if(CMAKE_SCRIPT_MODE_FILE)
  set(rules rules/sky130_hs.rules)
  set(stick cells/xor2_1/xor2_1.stick)
  set(views tests/cases/views)
  set(kit_lib $ENV{FLOW_HOME}/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib)
  set(kit_lef $ENV{FLOW_HOME}/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef)

  # one run, its exit status and output kept in code and output; the files are judged
  # before the status, since they are the harm
  function(run_whorl)
    execute_process(COMMAND ${WHORL} ${ARGN} WORKING_DIRECTORY ${SOURCE}
      RESULT_VARIABLE run_code OUTPUT_VARIABLE out ERROR_VARIABLE err)
    string(REPLACE ";" " " shown "${ARGN}")
    message("whorl ${shown}\n${out}${err}")
    set(code "${run_code}" PARENT_SCOPE)
    set(output "${out}${err}" PARENT_SCOPE)
  endfunction()

  # the same, under a file-size limit of two blocks, far below the GDS and the .mag
  function(run_limited trap)
    string(REPLACE ";" " " shown "${ARGN}")
    execute_process(COMMAND sh -c "${trap} ulimit -f 2; exec ${WHORL} ${shown}" WORKING_DIRECTORY ${SOURCE}
      RESULT_VARIABLE run_code OUTPUT_VARIABLE out ERROR_VARIABLE err)
    message("${trap} ulimit -f 2; whorl ${shown}\n${out}${err}")
    set(code "${run_code}" PARENT_SCOPE)
    set(output "${out}${err}" PARENT_SCOPE)
  endfunction()

  function(judge expected_code pattern)
    if(NOT "${code}" STREQUAL "${expected_code}")
      message(FATAL_ERROR "exit status '${code}', expected ${expected_code}")
    endif()
    if(NOT output MATCHES "${pattern}")
      message(FATAL_ERROR "the output does not say '${pattern}'")
    endif()
  endfunction()

  # the folder holds exactly these names, so no temporary file is left either
  function(expect_names folder)
    file(GLOB found RELATIVE ${folder} LIST_DIRECTORIES true ${folder}/* ${folder}/.*)
    list(SORT found)
    set(wanted ${ARGN})
    list(SORT wanted)
    if(NOT "${found}" STREQUAL "${wanted}")
      message(FATAL_ERROR "${folder} holds '${found}', expected '${wanted}'")
    endif()
  endfunction()

  # the file's bytes are those of the text
  function(expect_text path expected)
    if(NOT EXISTS ${path})
      message(FATAL_ERROR "${path} was removed")
    endif()
    file(SHA256 ${path} found)
    string(SHA256 wanted "${expected}")
    if(NOT found STREQUAL wanted)
      message(FATAL_ERROR "${path} was changed")
    endif()
  endfunction()

  function(expect_symlink path)
    if(NOT IS_SYMLINK ${path})
      message(FATAL_ERROR "${path} is no longer a symbolic link")
    endif()
  endfunction()

  function(expect_fifo path)
    execute_process(COMMAND test -p ${path} RESULT_VARIABLE code)
    if(NOT code EQUAL 0)
      message(FATAL_ERROR "${path} is no longer a fifo")
    endif()
  endfunction()

  function(compact_into folder)
    run_whorl(compact --rules ${rules} --stick ${stick} --gds ${folder}/xor2_1.gds
              --mag ${folder}/xor2_1.mag --report ${folder}/xor2_1.rpt)
    judge(0 "")
  endfunction()

  # the arguments of each writer, up to --out
  set(lef_arguments lef --rules ${rules} --stick ${stick} --gds ${RUN}/xor2_1.gds)
  set(verilog_arguments verilog --lib ${views}/whorlgen_case__tt_025C_1v80.lib --stick ${stick})
  set(sheet_sources --lef cells/xor2_1/xor2_1.lef --lib-tt ${views}/whorlgen_case__tt_025C_1v80.lib
      --lib-ss ${views}/whorlgen_case__ss_100C_1v60.lib --kit-lib ${kit_lib} --kit-lef ${kit_lef}
      --compare-tt ${views}/xor2_1_case__tt_025C_1v80.cmp --compare-ss ${views}/xor2_1_case__ss_100C_1v60.cmp)
  set(datasheet_arguments datasheet --stick ${stick} --cdl cells/xor2_1/xor2_1.cdl
      --topology cells/xor2_1/xor2_1.topology.rst ${sheet_sources})
  set(library_arguments library --stick ${stick} --cdl cells/xor2_1/xor2_1.cdl ${sheet_sources})

  file(REMOVE_RECURSE ${RUN})
  file(MAKE_DIRECTORY ${RUN})

  # a copy of the committed abstract, and a GDS that does not exist
  if(STEP STREQUAL "lef_missing_input")
    file(COPY ${SOURCE}/cells/xor2_1/xor2_1.lef DESTINATION ${RUN})
    file(READ ${SOURCE}/cells/xor2_1/xor2_1.lef committed)
    run_whorl(lef --rules ${rules} --stick ${stick} --gds ${RUN}/absent.gds --out ${RUN}/xor2_1.lef)
    expect_text(${RUN}/xor2_1.lef "${committed}")
    expect_names(${RUN} xor2_1.lef)
    judge(2 "^whorl lef: the GDS file [^ ]*absent.gds does not exist\n$")

  # a symbolic link to an earlier output stays a link, and its target gets the new text
  elseif(STEP STREQUAL "symlink")
    compact_into(${RUN})
    file(WRITE ${RUN}/earlier.out "earlier\n")
    file(CREATE_LINK earlier.out ${RUN}/xor2_1.out SYMBOLIC)
    run_whorl(${${WRITER}_arguments} --out ${RUN}/xor2_1.out)
    judge(0 "")
    expect_symlink(${RUN}/xor2_1.out)
    file(READ ${RUN}/earlier.out text)
    if(NOT text MATCHES "^[^\n]*whorl ${WRITER} ")
      message(FATAL_ERROR "the link's target does not hold the new output")
    endif()
    expect_names(${RUN} xor2_1.gds xor2_1.mag xor2_1.rpt earlier.out xor2_1.out)

  # a link to a fifo, as /dev/stdout is a link to the standard output, is written in place;
  # the reader runs beside the command, and a command that never opens the fifo times out
  elseif(STEP STREQUAL "fifo")
    compact_into(${RUN})
    execute_process(COMMAND mkfifo ${RUN}/pipe RESULT_VARIABLE code)
    if(NOT code EQUAL 0)
      message(FATAL_ERROR "mkfifo failed")
    endif()
    file(CREATE_LINK pipe ${RUN}/stdout SYMBOLIC)
    execute_process(COMMAND ${WHORL} ${${WRITER}_arguments} --out ${RUN}/stdout COMMAND cat ${RUN}/pipe
      WORKING_DIRECTORY ${SOURCE} TIMEOUT 60 RESULTS_VARIABLE codes OUTPUT_VARIABLE received ERROR_VARIABLE err)
    message("whorl ${WRITER} --out ${RUN}/stdout: ${codes}\n${err}")
    if(NOT "${codes}" STREQUAL "0;0")
      message(FATAL_ERROR "exit status '${codes}', expected 0 for both the command and the reader")
    endif()
    if(NOT received MATCHES "^[^\n]*whorl ${WRITER} ")
      message(FATAL_ERROR "the reader of the fifo received no output")
    endif()
    expect_symlink(${RUN}/stdout)
    expect_fifo(${RUN}/pipe)
    expect_names(${RUN} xor2_1.gds xor2_1.mag xor2_1.rpt pipe stdout)

  # a descriptor's name is written through the descriptor, which the shell shares, so the
  # shell's own line after the command follows the output; /dev/fd/1 stands for /dev/stdout
  # because a writer that removes its target would remove the link /dev/stdout on a machine
  # run as root, while /proc refuses to remove /dev/fd/1
  elseif(STEP STREQUAL "descriptor")
    compact_into(${RUN})
    string(REPLACE ";" " " shown "${${WRITER}_arguments}")
    execute_process(COMMAND sh -c "{ ${WHORL} ${shown} --out /dev/fd/1 && echo after; } > ${RUN}/received"
      WORKING_DIRECTORY ${SOURCE} RESULT_VARIABLE code ERROR_VARIABLE output)
    message("whorl ${shown} --out /dev/fd/1: ${code}\n${output}")
    file(READ ${RUN}/received received)
    if(NOT received MATCHES "^[^\n]*whorl ${WRITER} .*\nafter\n$")
      message(FATAL_ERROR "the shell's file does not hold the output and then 'after'")
    endif()
    expect_names(${RUN} xor2_1.gds xor2_1.mag xor2_1.rpt received)
    judge(0 "")

  # an earlier output is kept as it was by a run that fails
  elseif(STEP STREQUAL "keep_old")
    file(WRITE ${RUN}/old.out "earlier output\n")
    if(WRITER STREQUAL "verilog")
      set(expected "whorl verilog: [^\n]*garbled.lib:31: cell_rise value '0.1O990' is not a number")
      run_whorl(verilog --lib ${views}/garbled.lib --stick ${stick} --out ${RUN}/old.out)
    elseif(WRITER STREQUAL "datasheet")
      set(expected "whorl datasheet: the ss Liberty [^ ]*absent.lib does not exist")
      run_whorl(datasheet --stick ${stick} --cdl cells/xor2_1/xor2_1.cdl --lef cells/xor2_1/xor2_1.lef
                --topology cells/xor2_1/xor2_1.topology.rst --lib-tt ${views}/whorlgen_case__tt_025C_1v80.lib --lib-ss ${views}/absent.lib
                --kit-lib ${kit_lib} --kit-lef ${kit_lef} --compare-tt ${views}/xor2_1_case__tt_025C_1v80.cmp
                --compare-ss ${views}/xor2_1_case__ss_100C_1v60.cmp --out ${RUN}/old.out)
    elseif(WRITER STREQUAL "datasheet_option")
      set(expected "whorl datasheet: missing option --kit-lef\nusage: whorl datasheet ")
      run_whorl(datasheet --stick ${stick} --cdl cells/xor2_1/xor2_1.cdl --lef cells/xor2_1/xor2_1.lef
                --topology cells/xor2_1/xor2_1.topology.rst --lib-tt ${views}/whorlgen_case__tt_025C_1v80.lib --lib-ss ${views}/whorlgen_case__ss_100C_1v60.lib
                --kit-lib ${kit_lib} --compare-tt ${views}/xor2_1_case__tt_025C_1v80.cmp
                --compare-ss ${views}/xor2_1_case__ss_100C_1v60.cmp --out ${RUN}/old.out)
    elseif(WRITER STREQUAL "library")
      set(expected "whorl library: the stick file [^ ]*absent.stick does not exist")
      run_whorl(library --stick ${RUN}/absent.stick --cdl cells/xor2_1/xor2_1.cdl ${sheet_sources} --out ${RUN}/old.out)
    else()
      message(FATAL_ERROR "unknown WRITER '${WRITER}'")
    endif()
    expect_text(${RUN}/old.out "earlier output\n")
    expect_names(${RUN} old.out)
    judge(2 "^${expected}")

  # a write cut short by the file-size limit leaves no GDS and no .mag, cut or whole;
  # the GDS is written first, so a GDS sent to /dev/null lets the .mag meet the limit
  elseif(STEP STREQUAL "compact_gds")
    run_limited("trap '' XFSZ;" compact --rules ${rules} --stick ${stick} --gds ${RUN}/xor2_1.gds
                --mag ${RUN}/xor2_1.mag --report ${RUN}/xor2_1.rpt)
    expect_names(${RUN})
    judge(2 "^whorl compact: [^\n]*xor2_1.gds: cannot write")
  elseif(STEP STREQUAL "compact_mag")
    run_limited("trap '' XFSZ;" compact --rules ${rules} --stick ${stick} --gds /dev/null
                --mag ${RUN}/xor2_1.mag --report ${RUN}/xor2_1.rpt)
    expect_names(${RUN})
    judge(2 "^whorl compact: [^\n]*xor2_1.mag: cannot write")

  # the limit's signal left at its default, which would otherwise end the run mid-write
  elseif(STEP STREQUAL "compact_signal")
    run_limited("" compact --rules ${rules} --stick ${stick} --gds ${RUN}/xor2_1.gds --mag ${RUN}/xor2_1.mag)
    expect_names(${RUN})
    judge(2 "^whorl compact: [^\n]*xor2_1.gds: cannot write")

  # make deletes both outputs of compaction when the command fails after writing them
  elseif(STEP STREQUAL "make")
    file(WRITE ${RUN}/failing_whorl
      "#!/bin/sh\n"
      "while [ $# -gt 1 ]; do\n"
      "  case $1 in --gds|--mag) mkdir -p \"$(dirname \"$2\")\" && echo cut > \"$2\" ;; esac\n"
      "  shift\n"
      "done\n"
      "exit 2\n")
    file(CHMOD ${RUN}/failing_whorl PERMISSIONS OWNER_READ OWNER_WRITE OWNER_EXECUTE)
    execute_process(COMMAND make --no-print-directory -C ${SOURCE} BUILD=${RUN}/build WHORL=${RUN}/failing_whorl
                            ${RUN}/build/gds/xor2_1.gds
      RESULT_VARIABLE code OUTPUT_VARIABLE out ERROR_VARIABLE err)
    message("${out}${err}")
    foreach(left ${RUN}/build/gds/xor2_1.gds ${RUN}/build/views/xor2_1/xor2_1.mag)
      if(EXISTS ${left})
        message(FATAL_ERROR "${left} is left after the failed run")
      endif()
    endforeach()
    set(output "${out}${err}")
    judge(2 "Deleting file '[^']*/build/views/xor2_1/xor2_1.mag'")
  else()
    message(FATAL_ERROR "unknown STEP '${STEP}'")
  endif()
  return()
endif()

function(output_test name step)
  cmake_parse_arguments(PARSE_ARGV 2 option "" "WRITER" "")
  add_test(NAME output.${name}
    COMMAND ${CMAKE_COMMAND} -DWHORL=$<TARGET_FILE:whorl> -DSOURCE=${CMAKE_SOURCE_DIR}
            -DRUN=${CMAKE_BINARY_DIR}/run/output/${name} -DSTEP=${step} -DWRITER=${option_WRITER}
            -P ${CMAKE_CURRENT_LIST_FILE})
endfunction()

output_test(lef.missing_input lef_missing_input)
foreach(command lef verilog datasheet library)
  output_test(${command}.symlink symlink WRITER ${command})
  output_test(${command}.fifo fifo WRITER ${command})
  output_test(${command}.descriptor descriptor WRITER ${command})
endforeach()
foreach(command verilog datasheet datasheet_option library)
  output_test(${command}.keep_old keep_old WRITER ${command})
endforeach()
output_test(compact.limit_gds compact_gds)
output_test(compact.limit_mag compact_mag)
output_test(compact.limit_signal compact_signal)
output_test(make.compact make)
