# the kit's nearest cells cut and extracted beside ours, and the extraction script against
# signoff extract; this file is also the script of each planted case (cmake -P, CASE set)
if(CMAKE_SCRIPT_MODE_FILE)
  set(cases ${SOURCE}/tests/cases/kit)
  set(hand ${cases}/xor2_1.spice)
  set(renamed ${cases}/xor2_1_renamed.spice)
  set(planted ${RUN}/xor2_1_planted.spice)
  set(lef ${SOURCE}/cells/xor2_1/xor2_1.lef)
  file(REMOVE_RECURSE ${RUN})
  file(MAKE_DIRECTORY ${RUN})

  include(${SOURCE}/tests/tools/expect.cmake)

  # a copy of a text file with one planted change, which must take place
  function(plant source target old new)
    file(READ ${source} text)
    string(FIND "${text}" "${old}" at)
    if(at LESS 0)
      message(FATAL_ERROR "${source} holds no '${old}'")
    endif()
    string(REPLACE "${old}" "${new}" text "${text}")
    file(WRITE ${target} "${text}")
  endfunction()

  function(capacitance status pattern left right)
    expect(${status} "${pattern}" ${PYTHON} ${SOURCE}/kit/compare.py capacitance --cell xor2_1 ${left} ${right})
  endfunction()

  function(delay status pattern left right)
    expect(${status} "${pattern}" ${PYTHON} ${SOURCE}/kit/compare.py delay --run ${RUN}/deck ${left} ${right})
  endfunction()

  function(extract status pattern gds cell lef_file)
    expect(${status} "${pattern}" ${CMAKE_COMMAND} -E env KIT_GDS=${gds} KIT_CELL=${cell} KIT_LEF=${lef_file}
      KIT_SPICE=${RUN}/out/${cell}.spice ${MAGIC} -dnull -noconsole -rcfile ${MAGICRC} ${SOURCE}/kit/extract.tcl)
  endfunction()

  set(output_stage "X6 X n1 m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15")

  # the .subckt line of an extracted netlist, against the ports of the plan's cell table
  if(CASE STREQUAL "header")
    file(STRINGS ${NETLIST} header REGEX "^\\.subckt ")
    if(NOT header STREQUAL ".subckt ${EXPECTED}")
      message(FATAL_ERROR "${NETLIST}: '${header}', expected '.subckt ${EXPECTED}'")
    endif()
    message("${header}")

  # capacitance: the same netlist under other names, a net just within and just past each limit
  elseif(CASE STREQUAL "capacitance_same")
    capacitance(0 "\nns = a_381_47# +0.00800 +0.00800 +1.0000\n.*capacitance of 11 nets agrees" ${hand} ${renamed})
  elseif(CASE STREQUAL "capacitance_within")
    plant(${renamed} ${planted} "Cw6 X VNB 1e-16" "Cw6 X VNB 1.078e-16")
    capacitance(0 "\nX +0.41000 +0.41780 +1.0190\n.*capacitance of 11 nets agrees" ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_past_right")
    plant(${renamed} ${planted} "Cw6 X VNB 1e-16" "Cw6 X VNB 1.086e-16")
    capacitance(1 "\nX +0.41000 +0.41860 +1.0210  FAIL\n.*compare.py: nets failing: 1 " ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_past_left")
    plant(${renamed} ${planted} "Cw6 X VNB 1e-16" "Cw6 X VNB 1.086e-16")
    capacitance(1 "\nX +0.41860 +0.41000 +1.0210  FAIL\n.*compare.py: nets failing: 1 " ${planted} ${hand})
  elseif(CASE STREQUAL "capacitance_twice")
    plant(${renamed} ${planted} "Cw1 a_381_47# VGND 8e-18" "Cw1 a_381_47# VGND 1.6e-17")
    capacitance(1 "\nns = a_381_47# +0.00800 +0.01600 +2.0000  FAIL\n.*compare.py: nets failing: 1 " ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_floor_within")
    plant(${renamed} ${planted} "Cw1 a_381_47# VGND 8e-18" "Cw1 a_381_47# VGND 9.9e-18")
    capacitance(0 "\nns = a_381_47# +0.00800 +0.00990 +1.2375\n.*capacitance of 11 nets agrees" ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_floor_past")
    plant(${renamed} ${planted} "Cw1 a_381_47# VGND 8e-18" "Cw1 a_381_47# VGND 1.01e-17")
    capacitance(1 "\nns = a_381_47# +0.00800 +0.01010 +1.2625  FAIL\n" ${hand} ${planted})

  # capacitance: a net on one side only, in both orders, other ports, nets alike
  elseif(CASE STREQUAL "capacitance_missing_left")
    plant(${renamed} ${planted} ".ends" "Cw13 VPWR a_900_9# 1e-19\n.ends")
    capacitance(1 "net a_900_9# of [^\n]*xor2_1_planted.spice has no match in [^\n]*xor2_1.spice\n" ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_missing_right")
    plant(${renamed} ${planted} ".ends" "Cw13 VPWR a_900_9# 1e-19\n.ends")
    capacitance(1 "net a_900_9# of [^\n]*xor2_1_planted.spice has no match in [^\n]*xor2_1.spice\n" ${planted} ${hand})
  elseif(CASE STREQUAL "capacitance_ports")
    plant(${renamed} ${planted} ".subckt xor2_1 A B" ".subckt xor2_1 B A")
    capacitance(1 "compare.py: the ports differ: A B VGND VNB VPB VPWR X in [^\n]*xor2_1.spice, B A VGND" ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_alike")
    plant(${hand} ${RUN}/left.spice ".ends" "C13 VPWR f1 1e-19\nC14 VPWR f2 1e-19\n.ends")
    plant(${renamed} ${planted} ".ends" "C13 VPWR g1 1e-19\nC14 VPWR g2 1e-19\n.ends")
    capacitance(2 "compare.py: nets that the transistors can't tell apart: f1 f2 against g1 g2\n" ${RUN}/left.spice ${planted})

  # capacitance: garbled or missing netlists
  elseif(CASE STREQUAL "capacitance_resistor")
    plant(${renamed} ${planted} "Cw12 B A 2e-16" "Rw12 B A 2e-16")
    capacitance(2 "compare.py: [^\n]*xor2_1_planted.spice:26: unexpected line 'Rw12 B A 2e-16'\n" ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_value")
    plant(${renamed} ${planted} "Cw12 B A 2e-16" "Cw12 B A 2e-16x")
    capacitance(2 "compare.py: [^\n]*xor2_1_planted.spice:26: '2e-16x' is no capacitance\n" ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_negative")
    plant(${renamed} ${planted} "Cw12 B A 2e-16" "Cw12 B A -2e-16")
    capacitance(2 "compare.py: [^\n]*xor2_1_planted.spice:26: negative capacitance -2e-16\n" ${planted} ${hand})
  elseif(CASE STREQUAL "capacitance_truncated")
    plant(${hand} ${planted} ".ends xor2_1\n" "")
    capacitance(2 "compare.py: [^\n]*xor2_1_planted.spice: no .ends\n" ${planted} ${renamed})
  elseif(CASE STREQUAL "capacitance_empty")
    file(WRITE ${planted} "")
    capacitance(2 "compare.py: [^\n]*xor2_1_planted.spice: no .subckt\n" ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_other_cell")
    plant(${renamed} ${planted} ".subckt xor2_1 " ".subckt xnor2_1 ")
    capacitance(2 "compare.py: [^\n]*xor2_1_planted.spice: the subcircuit is xnor2_1, expected xor2_1\n" ${hand} ${planted})
  elseif(CASE STREQUAL "capacitance_other_device")
    plant(${hand} ${planted} "${output_stage}" "X6 X n1 m VPB pmos w=0.84 l=0.15")
    capacitance(2 "compare.py: [^\n]*xor2_1_planted.spice:9: X6 is no 1.8 V transistor of the kit\n" ${planted} ${renamed})
  elseif(CASE STREQUAL "capacitance_missing")
    capacitance(2 "compare.py: [^\n]*/none.spice: missing netlist\n" ${hand} ${RUN}/none.spice)

  # delay: the same netlist, an output stage just within and just past the limit, twice as slow
  elseif(CASE STREQUAL "delay_same")
    delay(0 "ratio 1.0000\ncompare.py: the delays agree within a ratio of 1.02\n" ${hand} ${renamed})
  elseif(CASE STREQUAL "delay_within")
    plant(${hand} ${planted} "${output_stage}" "X6 X n1 m VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15")
    delay(0 "ratio 1.019[0-9]\ncompare.py: the delays agree" ${hand} ${planted})
  elseif(CASE STREQUAL "delay_past_right")
    plant(${hand} ${planted} "${output_stage}" "X6 X n1 m VPB sky130_fd_pr__pfet_01v8 w=0.785 l=0.15")
    delay(1 "compare.py: the delays differ by a ratio of 1.02[0-9]+, more than 1.02\n" ${hand} ${planted})
  elseif(CASE STREQUAL "delay_past_left")
    plant(${hand} ${planted} "${output_stage}" "X6 X n1 m VPB sky130_fd_pr__pfet_01v8 w=0.785 l=0.15")
    delay(1 "compare.py: the delays differ by a ratio of 1.02[0-9]+, more than 1.02\n" ${planted} ${hand})
  elseif(CASE STREQUAL "delay_twice")
    plant(${hand} ${planted} "${output_stage}" "X6 X n1 m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25")
    delay(1 "compare.py: the delays differ by a ratio of [2-9]\\.[0-9]+, more than 1.02\n" ${hand} ${planted})

  # delay: a run that fails, ports the deck can't drive, a garbled netlist
  elseif(CASE STREQUAL "delay_failed_run")
    plant(${hand} ${planted} "${output_stage}" "X6 X n1 m VPB sky130_fd_pr__pfet_01v8 w=0.30 l=0.15")
    delay(2 "compare.py: the ngspice run failed \\(exit 1\\), log in " ${hand} ${planted})
  elseif(CASE STREQUAL "delay_ports")
    plant(${renamed} ${planted} ".subckt xor2_1 A B" ".subckt xor2_1 B A")
    delay(2 "compare.py: [^\n]*xor2_1_planted.spice: ports B A VGND VNB VPB VPWR X, the deck drives A B VGND" ${hand} ${planted})
  elseif(CASE STREQUAL "delay_truncated")
    plant(${hand} ${planted} ".ends xor2_1\n" "")
    delay(2 "compare.py: [^\n]*xor2_1_planted.spice: no .ends\n" ${planted} ${hand})

  # extraction: missing or unfit inputs
  elseif(CASE STREQUAL "extract_missing_gds")
    extract(2 "extract.tcl: [^\n]*/none.gds: missing GDS\n" ${RUN}/none.gds xor2_1 ${lef})
  elseif(CASE STREQUAL "extract_garbled_gds")
    extract(2 "extract.tcl: [^\n]*/xor2_1.spice: no cell xor2_1\n" ${hand} xor2_1 ${lef})
  elseif(CASE STREQUAL "extract_no_cell")
    extract(2 "extract.tcl: [^\n]*/xor2_1.gds: no cell nokit\n" ${CELL_GDS} nokit ${cases}/nokit.lef)
  elseif(CASE STREQUAL "extract_missing_lef")
    extract(2 "extract.tcl: [^\n]*/none.lef: missing LEF\n" ${CELL_GDS} xor2_1 ${RUN}/none.lef)
  elseif(CASE STREQUAL "extract_not_in_lef")
    extract(2 "extract.tcl: [^\n]*/nokit.lef: no MACRO xor2_1\n" ${CELL_GDS} xor2_1 ${cases}/nokit.lef)
  elseif(CASE STREQUAL "extract_unset")
    expect(2 "extract.tcl: KIT_SPICE is not set\n" ${CMAKE_COMMAND} -E env KIT_GDS=${CELL_GDS} KIT_CELL=xor2_1
      KIT_LEF=${lef} ${MAGIC} -dnull -noconsole -rcfile ${MAGICRC} ${SOURCE}/kit/extract.tcl)
  elseif(CASE STREQUAL "extract_unlabelled_pin")
    plant(${lef} ${RUN}/xor2_1.lef "  PIN VGND\n" "  PIN C\n    DIRECTION INPUT ;\n  END C\n  PIN VGND\n")
    extract(2 "extract.tcl: [^\n]*/xor2_1.gds: pin C of xor2_1 has no label\n" ${CELL_GDS} xor2_1 ${RUN}/xor2_1.lef)
  elseif(CASE STREQUAL "extract_inout_pin")
    plant(${lef} ${RUN}/xor2_1.lef "    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.155000"
      "    DIRECTION INOUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.155000")
    extract(2 "extract.tcl: [^\n]*/xor2_1.lef:22: pin B of xor2_1 is neither input, output, power nor ground\n"
      ${CELL_GDS} xor2_1 ${RUN}/xor2_1.lef)
  elseif(CASE STREQUAL "extract_no_body_pin")
    plant(${lef} ${RUN}/renamed.lef "  PIN VNB\n" "  PIN VSUB\n")
    plant(${RUN}/renamed.lef ${RUN}/xor2_1.lef "  END VNB\n" "  END VSUB\n")
    extract(2 "extract.tcl: [^\n]*/xor2_1.lef: xor2_1 has no VNB pin for the device bodies\n" ${CELL_GDS} xor2_1 ${RUN}/xor2_1.lef)
  elseif(CASE STREQUAL "extract_body_off_port")
    execute_process(COMMAND ${PYTHON} ${cases}/relabel.py ${CELL_GDS} ${RUN}/xor2_1.gds VPB 67/5 1680 3330 RESULT_VARIABLE code)
    if(NOT code STREQUAL "0")
      message(FATAL_ERROR "relabel.py failed (${code})")
    endif()
    extract(2 "extract.tcl: [^\n]*xor2_1.spice.part:[0-9]+: the body of X[0-9]+ \\(sky130_fd_pr__pfet_01v8\\) is on w_[^ ]*, not VPB\n"
      ${RUN}/xor2_1.gds xor2_1 ${lef})

  # cut: a cell the GDS doesn't hold, a missing or garbled GDS
  elseif(CASE STREQUAL "cut_no_cell")
    expect(2 "cut.py: [^\n]*sky130_fd_sc_hs.gds: no cell nokit\n"
      ${PYTHON} ${SOURCE}/kit/cut.py --gds ${PLATFORM_GDS} --cell nokit --out ${RUN}/nokit.gds)
    if(EXISTS ${RUN}/nokit.gds)
      message(FATAL_ERROR "a GDS was written for a cell that the platform doesn't hold")
    endif()
  elseif(CASE STREQUAL "cut_missing_gds")
    expect(2 "cut.py: [^\n]*/none.gds: missing GDS\n"
      ${PYTHON} ${SOURCE}/kit/cut.py --gds ${RUN}/none.gds --cell sky130_fd_sc_hs__xor2_1 --out ${RUN}/cut.gds)
  elseif(CASE STREQUAL "cut_garbled_gds")
    expect(2 "cut.py: [^\n]*/xor2_1.spice: KLayout can't read it"
      ${PYTHON} ${SOURCE}/kit/cut.py --gds ${hand} --cell sky130_fd_sc_hs__xor2_1 --out ${RUN}/cut.gds)
  else()
    message(FATAL_ERROR "unknown case ${CASE}")
  endif()
  return()
endif()

# KLayout of $PYTHON_EXE, Magic, ngspice and signoff; a missing one fails its tests
set(kit_python $ENV{PYTHON_EXE})
if(NOT kit_python)
  set(kit_python PYTHON_EXE-is-not-set)
endif()
find_program(kit_magic magic)
find_program(kit_signoff signoff)
foreach(tool magic signoff)
  if(NOT kit_${tool})
    set(kit_${tool} ${tool}-is-not-found)
  endif()
endforeach()
set(kit_magicrc $ENV{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc)
set(kit_platform $ENV{FLOW_HOME}/platforms/sky130hs)
set(kit_run ${CMAKE_BINARY_DIR}/run/kit)
set(kit_project ${kit_run}/project)
file(MAKE_DIRECTORY ${kit_run} ${kit_project}/signoff)

# the nearest kit cell of each drawn cell, as the Makefile reads it from the width rows
expect_exit(kit.pairs 0 "^xor2_1 sky130_fd_sc_hs__xor2_1\nxnor2_1 sky130_fd_sc_hs__xnor2_1\nxor3_1 sky130_fd_sc_hs__xor3_1\neq2_1 sky130_fd_sc_hs__xnor3_1\n$"
  COMMAND make -s --no-print-directory kit-pairs)

# each kit cell cut and extracted, and each drawn cell extracted by the same script, with
# the ports of the plan's cell table
set(kit_pairs "xor2_1 A,B,VGND,VNB,VPB,VPWR,X sky130_fd_sc_hs__xor2_1 A,B,VGND,VNB,VPB,VPWR,X"
              "xnor2_1 A,B,VGND,VNB,VPB,VPWR,Y sky130_fd_sc_hs__xnor2_1 A,B,VGND,VNB,VPB,VPWR,Y"
              "xor3_1 A,B,C,VGND,VNB,VPB,VPWR,X sky130_fd_sc_hs__xor3_1 A,B,C,VGND,VNB,VPB,VPWR,X"
              "eq2_1 A0,A1,B0,B1,VGND,VNB,VPB,VPWR,EQ sky130_fd_sc_hs__xnor3_1 A,B,C,VGND,VNB,VPB,VPWR,X")
foreach(pair ${kit_pairs})
  string(REPLACE " " ";" pair "${pair}")
  list(GET pair 0 cell)
  list(GET pair 1 cell_ports)
  list(GET pair 2 kit)
  list(GET pair 3 kit_ports)
  set(cell_gds ${CMAKE_BINARY_DIR}/run/cells/${cell}/${cell}.gds)

  expect_exit(kit.cut.${kit} 0 "^cut.py: wrote [^\n]*/${kit}.gds \\(${kit}, [0-9]+ shapes\\)\n$"
    COMMAND ${kit_python} kit/cut.py --gds ${kit_platform}/gds/sky130_fd_sc_hs.gds --cell ${kit} --out ${kit_run}/${kit}.gds)
  set_tests_properties(kit.cut.${kit} PROPERTIES FIXTURES_SETUP kit_gds_${kit})

  set(cell_cdl ${CMAKE_SOURCE_DIR}/cells/${cell}/${cell}.cdl)
  file(STRINGS ${cell_cdl} cell_nfets REGEX "^M[^ ]* .* sky130_fd_pr__nfet_01v8 ")
  file(STRINGS ${cell_cdl} cell_pfets REGEX "^M[^ ]* .* sky130_fd_pr__pfet_01v8 ")
  list(LENGTH cell_nfets nfets)
  list(LENGTH cell_pfets pfets)
  foreach(side ${cell} ${kit})
    if(side STREQUAL cell)
      set(environment KIT_GDS=${cell_gds} KIT_CELL=${cell} KIT_LEF=cells/${cell}/${cell}.lef)
      set(devices "${nfets} nfets, ${pfets} pfets")
      set(needs cells_${cell})
      set(ports ${cell_ports})
    else()
      set(environment KIT_GDS=${kit_run}/${kit}.gds KIT_CELL=${kit} KIT_LEF=${kit_platform}/lef/sky130_fd_sc_hs_merged.lef)
      set(devices "[0-9]+ nfets, [0-9]+ pfets")
      set(needs kit_gds_${kit})
      set(ports ${kit_ports})
    endif()
    string(REPLACE "," " " ports "${ports}")
    set(netlist ${kit_run}/${cell}/${side}.spice)
    expect_exit(kit.extract.${side} 0 "\nextract.tcl: wrote [^\n]*/${cell}/${side}.spice \\(${devices}, [0-9]+ capacitors\\)\n"
      COMMAND ${CMAKE_COMMAND} -E env ${environment} KIT_SPICE=${netlist}
              ${kit_magic} -dnull -noconsole -rcfile ${kit_magicrc} kit/extract.tcl)
    set_tests_properties(kit.extract.${side} PROPERTIES FIXTURES_REQUIRED ${needs} FIXTURES_SETUP kit_netlist_${side})
    add_test(NAME kit.header.${side}
      COMMAND ${CMAKE_COMMAND} -DCASE=header -DSOURCE=${CMAKE_SOURCE_DIR} -DRUN=${kit_run}/header/${side}
              -DNETLIST=${netlist} "-DEXPECTED=${side} ${ports}" -P ${CMAKE_CURRENT_LIST_FILE})
    set_tests_properties(kit.header.${side} PROPERTIES FIXTURES_REQUIRED kit_netlist_${side})
  endforeach()
endforeach()

# signoff extract on the same GDS of xor2_1, in a project of its own
file(WRITE ${kit_project}/signoff/kit.toml
  "kind = \"cells\"\nkit = \"sky130\"\n[library]\ncells = [\"xor2_1\"]\n"
  "layout = \"build/gds/{cell}.gds\"\nschematic = \"${CMAKE_SOURCE_DIR}/cells/{cell}/{cell}.cdl\"\n")
add_test(NAME kit.signoff.gds
  COMMAND ${CMAKE_COMMAND} -E copy ${CMAKE_BINARY_DIR}/run/cells/xor2_1/xor2_1.gds ${kit_project}/build/gds/xor2_1.gds)
set_tests_properties(kit.signoff.gds PROPERTIES FIXTURES_REQUIRED cells_xor2_1 FIXTURES_SETUP kit_signoff_gds)
add_test(NAME kit.signoff.extract COMMAND ${kit_signoff} extract signoff/kit.toml xor2_1 WORKING_DIRECTORY ${kit_project})
set_tests_properties(kit.signoff.extract PROPERTIES FIXTURES_REQUIRED kit_signoff_gds FIXTURES_SETUP kit_signoff)

# the script's netlist of xor2_1 against the sign-off's: each net, then one delay
set(kit_compare ${kit_run}/xor2_1/xor2_1.spice ${kit_project}/build/extracted/xor2_1.spice)
expect_exit(kit.compare.capacitance 0 "\nX +[0-9.]+ +[0-9.]+ +1\\.0[01][0-9]+\n.*compare.py: capacitance of 11 nets agrees"
  COMMAND ${kit_python} kit/compare.py capacitance --cell xor2_1 ${kit_compare})
expect_exit(kit.compare.delay 0 "compare.py: the delays agree within a ratio of 1.02\n"
  COMMAND ${kit_python} kit/compare.py delay --run ${kit_run}/compare ${kit_compare})
set_tests_properties(kit.compare.capacitance kit.compare.delay PROPERTIES FIXTURES_REQUIRED "kit_netlist_xor2_1;kit_signoff")

# planted cases
foreach(case capacitance_same capacitance_within capacitance_past_right capacitance_past_left capacitance_twice
             capacitance_floor_within capacitance_floor_past capacitance_missing_left capacitance_missing_right
             capacitance_ports capacitance_alike capacitance_resistor capacitance_value capacitance_negative
             capacitance_truncated capacitance_empty capacitance_other_cell capacitance_other_device capacitance_missing
             delay_same delay_within delay_past_right delay_past_left delay_twice delay_failed_run delay_ports
             delay_truncated extract_missing_gds extract_garbled_gds extract_no_cell extract_missing_lef
             extract_not_in_lef extract_unset extract_unlabelled_pin extract_inout_pin extract_no_body_pin
             extract_body_off_port cut_no_cell cut_missing_gds cut_garbled_gds)
  add_test(NAME kit.${case}
    COMMAND ${CMAKE_COMMAND} -DSOURCE=${CMAKE_SOURCE_DIR} -DRUN=${kit_run}/${case} -DPYTHON=${kit_python}
            -DMAGIC=${kit_magic} -DMAGICRC=${kit_magicrc} -DCELL_GDS=${CMAKE_BINARY_DIR}/run/cells/xor2_1/xor2_1.gds
            -DPLATFORM_GDS=${kit_platform}/gds/sky130_fd_sc_hs.gds -DCASE=${case} -P ${CMAKE_CURRENT_LIST_FILE})
  if(case MATCHES "^extract_")
    set_tests_properties(kit.${case} PROPERTIES FIXTURES_REQUIRED cells_xor2_1)
  endif()
endforeach()
