# the extractor run as the command; this file is also the script of each test (cmake -P, STEP set)
if(CMAKE_SCRIPT_MODE_FILE)
  cmake_minimum_required(VERSION 3.22)
  function(run_whorl expected_code output)
    execute_process(COMMAND ${WHORL} ${ARGN} WORKING_DIRECTORY ${SOURCE}
      RESULT_VARIABLE code OUTPUT_VARIABLE out ERROR_VARIABLE err)
    string(REPLACE ";" " " shown "${ARGN}")
    message("whorl ${shown}\n${out}${err}")
    if(NOT "${code}" STREQUAL "${expected_code}")
      message(FATAL_ERROR "exit code ${code}, expected ${expected_code}")
    endif()
    set(${output} "${out}${err}" PARENT_SCOPE)
  endfunction()

  function(compact stick gds)
    run_whorl(0 ignored compact --rules rules/sky130_hs.rules --stick ${stick} --gds ${gds}
              --mag ${RUN}/${CELL}.mag --report ${RUN}/${CELL}.rpt)
  endfunction()

  file(REMOVE_RECURSE ${RUN})
  file(MAKE_DIRECTORY ${RUN})

  # a drawn cell: as many nfets and pfets as its CDL, nfets 0.64 and pfets 0.84 wide,
  # 0.15 long, and a clean comparison in the stick's port order
  if(STEP STREQUAL "cell")
    compact(cells/${CELL}/${CELL}.stick ${RUN}/${CELL}.gds)
    run_whorl(0 out extract --rules rules/sky130_hs.rules --gds ${RUN}/${CELL}.gds
              --cdl cells/${CELL}/${CELL}.cdl --stick cells/${CELL}/${CELL}.stick
              --spice ${RUN}/${CELL}.spice --report ${RUN}/${CELL}.rpt)
    file(STRINGS ${SOURCE}/cells/${CELL}/${CELL}.stick ports REGEX "^ports ")
    string(REGEX REPLACE "^ports +" "" ports "${ports}")
    string(REGEX REPLACE " +" " " ports "${ports}")
    if(ports STREQUAL "" OR NOT out MATCHES "^match ${CELL}\n.*\nports ${ports}, order compared with the stick file\n$")
      message(FATAL_ERROR "no match with the stick's port order '${ports}'")
    endif()
    file(STRINGS ${SOURCE}/cells/${CELL}/${CELL}.cdl drawn_nfets REGEX "^M[^ ]* .* sky130_fd_pr__nfet_01v8 ")
    file(STRINGS ${SOURCE}/cells/${CELL}/${CELL}.cdl drawn_pfets REGEX "^M[^ ]* .* sky130_fd_pr__pfet_01v8 ")
    file(STRINGS ${RUN}/${CELL}.spice devices REGEX "^M")
    file(STRINGS ${RUN}/${CELL}.spice nfets REGEX " sky130_fd_pr__nfet_01v8 w=0.64 l=0.15$")
    file(STRINGS ${RUN}/${CELL}.spice pfets REGEX " sky130_fd_pr__pfet_01v8 w=0.84 l=0.15$")
    list(LENGTH drawn_nfets drawn_nfet_count)
    list(LENGTH drawn_pfets drawn_pfet_count)
    list(LENGTH devices device_count)
    list(LENGTH nfets nfet_count)
    list(LENGTH pfets pfet_count)
    math(EXPR drawn_count "${drawn_nfet_count} + ${drawn_pfet_count}")
    if(drawn_count EQUAL 0 OR NOT device_count EQUAL drawn_count OR NOT nfet_count EQUAL drawn_nfet_count
       OR NOT pfet_count EQUAL drawn_pfet_count)
      message(FATAL_ERROR "${device_count} devices (${nfet_count} nfets, ${pfet_count} pfets), "
                          "expected ${drawn_count} (${drawn_nfet_count}, ${drawn_pfet_count})")
    endif()

  # the issue's fault: xnor2_1 without the licon of its n-side output node, where the
  # OAI's n1-gated nfet has its drain; the comparison must report an open on Y
  elseif(STEP STREQUAL "fault")
    file(READ ${SOURCE}/cells/xnor2_1/xnor2_1.stick stick)
    string(FIND "${stick}" "\ncontact n 12\n" at)
    if(at LESS 0)
      message(FATAL_ERROR "xnor2_1.stick has no line 'contact n 12'")
    endif()
    string(REPLACE "\ncontact n 12\n" "\n" damaged "${stick}")
    file(WRITE ${RUN}/xnor2_1.stick "${damaged}")
    compact(${RUN}/xnor2_1.stick ${RUN}/${CELL}.gds)
    run_whorl(1 out extract --rules rules/sky130_hs.rules --gds ${RUN}/${CELL}.gds
              --cdl cells/xnor2_1/xnor2_1.cdl --report ${RUN}/${CELL}.rpt)
    if(NOT out MATCHES "\nopen Y: the layout splits it into ")
      message(FATAL_ERROR "no open on Y")
    endif()

  # a fault kept as a patch of the stick file: patch -p1 applies it to a copy, as the sign-off
  # does, and the copy must stay clean in the precheck while the comparison reports PATTERN
  elseif(STEP STREQUAL "patch")
    find_program(patch_program patch)
    if(NOT patch_program)
      message(FATAL_ERROR "patch is not found")
    endif()
    set(tree ${RUN}/tree)
    set(copy ${tree}/cells/${CELL}/${CELL}.stick)
    file(MAKE_DIRECTORY ${tree}/cells/${CELL})
    configure_file(${SOURCE}/cells/${CELL}/${CELL}.stick ${copy} COPYONLY)
    execute_process(COMMAND ${patch_program} -p1 --batch --forward -i ${SOURCE}/${PATCH}
      WORKING_DIRECTORY ${tree} RESULT_VARIABLE code OUTPUT_VARIABLE out ERROR_VARIABLE err)
    message("patch -p1 -i ${PATCH}\n${out}${err}")
    if(NOT code EQUAL 0)
      message(FATAL_ERROR "patch exited with ${code}")
    endif()
    file(READ ${SOURCE}/cells/${CELL}/${CELL}.stick original)
    file(READ ${copy} damaged)
    if(damaged STREQUAL original)
      message(FATAL_ERROR "the patch left ${CELL}.stick as it was")
    endif()
    compact(${copy} ${RUN}/${CELL}.gds)
    run_whorl(0 out check --rules rules/sky130_hs.rules --gds ${RUN}/${CELL}.gds)
    if(NOT out MATCHES "^0 errors\n$")
      message(FATAL_ERROR "the precheck reports more than '0 errors'")
    endif()
    run_whorl(1 out extract --rules rules/sky130_hs.rules --gds ${RUN}/${CELL}.gds
              --cdl cells/${CELL}/${CELL}.cdl --stick ${copy} --report ${RUN}/${CELL}.rpt)
    string(REGEX MATCHALL "\n(open|short|extra|missing|size|label|stray|name|port|series) [^\n]*" problems "${out}")
    list(LENGTH problems problem_count)
    if(NOT problem_count EQUAL 1 OR NOT out MATCHES "${PATTERN}")
      message(FATAL_ERROR "${problem_count} problem lines, expected one that matches '${PATTERN}'")
    endif()

  # every diffusion contact of the cell left out in turn: each copy must give exactly one open,
  # but for the contacts in REFUSED, whose li1 closes a gap of its net, which the compactor refuses
  elseif(STEP STREQUAL "every_contact")
    string(REPLACE "|" ";" refused "${REFUSED}")
    file(STRINGS ${SOURCE}/cells/${CELL}/${CELL}.stick lines)
    file(READ ${SOURCE}/cells/${CELL}/${CELL}.stick stick)
    set(count 0)
    foreach(line IN LISTS lines)
      if(NOT line MATCHES "^contact ")
        continue()
      endif()
      string(REPLACE "\n${line}\n" "\n" damaged "${stick}")
      if(damaged STREQUAL stick)
        message(FATAL_ERROR "line '${line}' was not taken out")
      endif()
      file(WRITE ${RUN}/${CELL}.stick "${damaged}")
      if(line IN_LIST refused)
        run_whorl(2 out compact --rules rules/sky130_hs.rules --stick ${RUN}/${CELL}.stick --gds ${RUN}/${CELL}.gds
                  --mag ${RUN}/${CELL}.mag --report ${RUN}/${CELL}.rpt)
        if(NOT out MATCHES "of one net are [0-9.]+ nm apart, under li1 spacing")
          message(FATAL_ERROR "without '${line}': the compactor refused for another reason")
        endif()
        list(REMOVE_ITEM refused "${line}")
        continue()
      endif()
      compact(${RUN}/${CELL}.stick ${RUN}/${CELL}.gds)
      run_whorl(1 out extract --rules rules/sky130_hs.rules --gds ${RUN}/${CELL}.gds
                --cdl cells/${CELL}/${CELL}.cdl)
      string(REGEX MATCHALL "\n(open|short|extra|missing|size|label|stray|name|port|series) [^\n]*" problems "${out}")
      list(LENGTH problems problem_count)
      if(NOT problem_count EQUAL 1 OR NOT out MATCHES "\nopen ")
        message(FATAL_ERROR "without '${line}': ${problem_count} lines, expected one open")
      endif()
      math(EXPR count "${count} + 1")
    endforeach()
    if(count EQUAL 0)
      message(FATAL_ERROR "no contact line in ${CELL}.stick")
    endif()
    if(refused)
      message(FATAL_ERROR "no contact line '${refused}' in ${CELL}.stick")
    endif()

  # a stick file whose series stacks run in another order than the CDL's: a mismatch
  # (exit code 1) whose only lines are the series lines that PATTERN gives
  elseif(STEP STREQUAL "series")
    compact(${STICK} ${RUN}/${CELL}.gds)
    run_whorl(1 out extract --rules rules/sky130_hs.rules --gds ${RUN}/${CELL}.gds
              --cdl cells/${CELL}/${CELL}.cdl --stick ${STICK} --report ${RUN}/${CELL}.rpt)
    if(NOT out MATCHES "^mismatch ${CELL}\n.*\nports [^\n]*\n${PATTERN}$")
      message(FATAL_ERROR "the lines after 'ports' are not '${PATTERN}'")
    endif()

  # the lambda cases against the inverter's schematic; a .mag names its cell by its
  # file name, so each case is copied to inverter.mag first
  elseif(STEP STREQUAL "lambda")
    file(READ ${SOURCE}/tests/cases/lambda/${CELL}.mag drawing)
    file(WRITE ${RUN}/inverter.mag "${drawing}")
    run_whorl(${CODE} out extract --rules rules/scmos_lambda.rules --mag ${RUN}/inverter.mag
              --cdl tests/cases/lambda/inverter.cdl --spice ${RUN}/${CELL}.spice)
    if(NOT out MATCHES "${PATTERN}")
      message(FATAL_ERROR "no line matches '${PATTERN}'")
    endif()

  # CDL copies of xor2_1 whose ports or name differ, against the compacted xor2_1;
  # each must be a mismatch (exit code 1) with its report line
  elseif(STEP STREQUAL "ports")
    set(stick_option)
    if(STICK)
      set(stick_option --stick ${STICK})
    endif()
    run_whorl(1 out extract --rules rules/sky130_hs.rules --gds ${GDS}
              --cdl tests/cases/extract/${CELL}.cdl ${stick_option} --report ${RUN}/${CELL}.rpt)
    if(NOT out MATCHES "^mismatch ")
      message(FATAL_ERROR "the report does not begin with 'mismatch'")
    endif()
    if(NOT out MATCHES "${PATTERN}")
      message(FATAL_ERROR "no line matches '${PATTERN}'")
    endif()

  # inputs that must be refused with exit code 2
  elseif(STEP STREQUAL "refuse")
    set(mag tests/cases/lambda/inverter.mag)
    set(cdl tests/cases/lambda/inverter.cdl)
    if(CELL STREQUAL "garbled_cdl")
      file(WRITE ${RUN}/garbled.cdl ".SUBCKT inverter A Y VDD GND\nM1 Y A GND GND nmos w=6 l=2\n")
      set(cdl ${RUN}/garbled.cdl)
    elseif(CELL STREQUAL "missing_file")
      set(mag ${RUN}/nofile.mag)
    elseif(CELL STREQUAL "unknown_layer")
      file(WRITE ${RUN}/metal9.mag "magic\ntech scmos\n<< metal9 >>\nrect 0 0 4 4\n<< end >>\n")
      set(mag ${RUN}/metal9.mag)
    elseif(CELL STREQUAL "empty_layout")
      file(WRITE ${RUN}/empty.mag "magic\ntech scmos\n<< end >>\n")
      set(mag ${RUN}/empty.mag)
    elseif(CELL STREQUAL "garbled_stick")
      file(WRITE ${RUN}/garbled.stick "cell xor2_1\nports A B VGND VNB VPB VPWR X\n")
      set(STICK ${RUN}/garbled.stick)
    endif()
    if(GDS)
      run_whorl(2 out extract --rules rules/sky130_hs.rules --gds ${GDS} --cdl cells/xor2_1/xor2_1.cdl
                --stick ${STICK})
    else()
      run_whorl(2 out extract --rules rules/scmos_lambda.rules --mag ${mag} --cdl ${cdl})
    endif()
    if(NOT out MATCHES "whorl extract: .*${PATTERN}")
      message(FATAL_ERROR "no message matches '${PATTERN}'")
    endif()
  else()
    message(FATAL_ERROR "unknown STEP '${STEP}'")
  endif()
  return()
endif()

function(extract_test name step cell)
  cmake_parse_arguments(PARSE_ARGV 3 option "" "CODE;PATTERN;GDS;STICK;PATCH;REFUSED" "")
  add_test(NAME extract.${name}
    COMMAND ${CMAKE_COMMAND} -DWHORL=$<TARGET_FILE:whorl> -DSOURCE=${CMAKE_SOURCE_DIR}
            -DRUN=${CMAKE_BINARY_DIR}/run/extract/${name} -DSTEP=${step} -DCELL=${cell}
            -DCODE=${option_CODE} -DPATTERN=${option_PATTERN} -DGDS=${option_GDS} -DSTICK=${option_STICK}
            -DPATCH=${option_PATCH} "-DREFUSED=${option_REFUSED}"
            -P ${CMAKE_CURRENT_LIST_FILE})
  if(option_GDS)
    set_tests_properties(extract.${name} PROPERTIES FIXTURES_REQUIRED cells_xor2_1)
  endif()
endfunction()

foreach(cell xor2_1 xnor2_1 xor3_1 eq2_1)
  extract_test(${cell} cell ${cell})
endforeach()
extract_test(fault.xnor2_1_contact_n_12 fault xnor2_1)
extract_test(fault.xor3_1_inner_licon patch xor3_1 PATCH tests/faults/xor3_inner_licon.patch
             PATTERN "\nopen t: the layout splits it into net[0-9]+ \\(MNAOI1 drain, MNAOI3 drain\\) and ")
foreach(cell xor2_1 xnor2_1 xor3_1)
  extract_test(fault.${cell}_every_contact every_contact ${cell})
endforeach()
extract_test(fault.eq2_1_every_contact every_contact eq2_1 REFUSED "contact p 24|contact n 16 low|contact n 18 high")

# the draft of xor3_1 whose second stage stacks C and t the other way round
extract_test(series.xor3_1_swapped series xor3_1 STICK tests/cases/extract/xor3_1_series_swapped.stick
             PATTERN "series MPNOR3 MPNOR4 from VPWR to n2: gates C t in the schematic, t C in the layout \\(M12 M14\\)\nseries MNAOI4 MNAOI5 from X to VGND: gates t C in the schematic, C t in the layout \\(M15 M17\\)\n")

extract_test(lambda.inverter lambda inverter CODE 0
             PATTERN "^match inverter\ndevices 2 schematic, 2 layout\nnets 4 schematic, 4 layout\nports A Y VDD GND, order not compared without a stick file\n$")
extract_test(lambda.no_drain_contact lambda no_drain_contact CODE 1
             PATTERN "nets 4 schematic, 5 layout\nports A Y VDD GND, order not compared without a stick file\nopen Y: the layout splits it into Y \\(M1 drain\\) and net1 \\(M2 drain\\)\n$")

# the CDL's ports and name against the layout's labels and the stick file
set(extract_xor2_gds ${CMAKE_BINARY_DIR}/run/cells/xor2_1/xor2_1.gds)
extract_test(ports.no_output ports xor2_1_no_x GDS ${extract_xor2_gds}
             PATTERN "\nmissing port X: the layout labels it, the schematic's ports lack it\n")
extract_test(ports.no_output_stick ports xor2_1_no_x GDS ${extract_xor2_gds} STICK cells/xor2_1/xor2_1.stick
             PATTERN "\nmissing port X: the layout labels it and the stick lists it, the schematic's ports lack it\n")
extract_test(ports.order ports xor2_1_reordered GDS ${extract_xor2_gds} STICK cells/xor2_1/xor2_1.stick
             PATTERN "\nport order X A B VGND VNB VPB VPWR: the stick's order is A B VGND VNB VPB VPWR X\n")
extract_test(ports.name ports xor2_1_renamed GDS ${extract_xor2_gds}
             PATTERN "^mismatch xnor2_1\n.*\nname xnor2_1: the layout's cell is xor2_1\n")
extract_test(ports.extra ports xor2_1_extra_port GDS ${extract_xor2_gds} STICK cells/xor2_1/xor2_1.stick
             PATTERN "\nmissing label Z: no layout text names the port and the stick does not list it\n")
extract_test(refuse.other_stick refuse other_stick GDS ${extract_xor2_gds} STICK cells/xnor2_1/xnor2_1.stick
             PATTERN "xnor2_1\\.stick: cell xnor2_1, where the layout's cell is xor2_1")
extract_test(refuse.garbled_stick refuse garbled_stick GDS ${extract_xor2_gds} PATTERN "garbled\\.stick: .*'function'")
extract_test(refuse.missing_stick refuse missing_stick GDS ${extract_xor2_gds} STICK tests/cases/extract/nofile.stick
             PATTERN "nofile\\.stick")
extract_test(refuse.garbled_cdl refuse garbled_cdl PATTERN "has no .ENDS")
extract_test(refuse.missing_file refuse missing_file PATTERN "nofile.mag: cannot open")
extract_test(refuse.unknown_layer refuse unknown_layer PATTERN "unknown layer 'metal9'")
extract_test(refuse.empty_layout refuse empty_layout PATTERN "empty layout")
