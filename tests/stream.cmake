# the block's GDS: tech file, stream and shape count of block/stream/ on the handwritten
# block of tests/cases/stream; this file is also the script of each planted case (cmake -P, CASE set)
if(CMAKE_SCRIPT_MODE_FILE)
  set(scripts ${SOURCE}/block/stream)
  set(case_def ${SOURCE}/tests/cases/stream/block.def)
  set(lefs --lef ${PLATFORM}/lef/sky130_fd_sc_hs.tlef --lef ${PLATFORM}/lef/sky130_fd_sc_hs_merged.lef
           --lef ${SOURCE}/cells/xor2_1/xor2_1.lef)
  set(gds --gds ${PLATFORM}/gds/sky130_fd_sc_hs.gds --gds ${CELL_GDS})
  file(REMOVE_RECURSE ${RUN})
  file(MAKE_DIRECTORY ${RUN})

  include(${SOURCE}/tests/tools/expect.cmake)

  # a step that makes a case's input must succeed
  function(prepare)
    execute_process(COMMAND ${ARGN} RESULT_VARIABLE code OUTPUT_VARIABLE out ERROR_VARIABLE err)
    if(NOT code STREQUAL "0")
      message(FATAL_ERROR "preparing the case failed (${code}): ${out}${err}")
    endif()
  endfunction()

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

  function(write_tech platform_lyt reference out)
    prepare(${PYTHON} ${scripts}/tech.py write --platform-lyt ${platform_lyt} ${lefs}
            --reference-dir ${reference} --out ${out})
  endfunction()

  function(count status pattern gds_file def_file)
    expect(${status} "${pattern}" ${PYTHON} ${scripts}/count.py --gds ${gds_file} --def ${def_file} ${lefs})
  endfunction()

  function(edit_gds)
    prepare(${PYTHON} ${SOURCE}/tests/tools/gds_edit.py ${BLOCK_GDS} ${RUN}/block.gds ${ARGN})
  endfunction()

  set(platform_lyt ${PLATFORM}/sky130hs.lyt)
  set(routing "   <routing-suffix>.drawing</routing-suffix>\n")

  # tech file: the platform's file damaged, each damage noticed before writing
  if(CASE STREQUAL "tech_missing_option")
    plant(${platform_lyt} ${RUN}/platform.lyt "${routing}" "")
    expect(2 "tech.py: [^\n]*/platform.lyt: routing-suffix missing from the lefdef options\n"
      ${PYTHON} ${scripts}/tech.py write --platform-lyt ${RUN}/platform.lyt ${lefs}
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)
  elseif(CASE STREQUAL "tech_given_twice")
    plant(${platform_lyt} ${RUN}/platform.lyt "   <pins-suffix>.pin</pins-suffix>\n"
      "   <pins-suffix>.pin</pins-suffix>\n   <pins-suffix>.pin</pins-suffix>\n")
    expect(2 "tech.py: [^\n]*/platform.lyt:41: pins-suffix given 2 times\n"
      ${PYTHON} ${scripts}/tech.py write --platform-lyt ${RUN}/platform.lyt ${lefs}
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)
  elseif(CASE STREQUAL "tech_already_given")
    plant(${platform_lyt} ${RUN}/platform.lyt "${routing}"
      "${routing}   <special-routing-suffix-string>.drawing</special-routing-suffix-string>\n")
    expect(2 "tech.py: [^\n]*/platform.lyt:53: special-routing-suffix-string is already given; the platform's file has changed\n"
      ${PYTHON} ${scripts}/tech.py write --platform-lyt ${RUN}/platform.lyt ${lefs}
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)
  elseif(CASE STREQUAL "tech_no_lef_files")
    plant(${platform_lyt} ${RUN}/platform.lyt "   <lef-files>merged.lef</lef-files>\n" "")
    expect(2 "tech.py: [^\n]*/platform.lyt: 0 <lef-files> elements, expected 1\n"
      ${PYTHON} ${scripts}/tech.py write --platform-lyt ${RUN}/platform.lyt ${lefs}
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)
  elseif(CASE STREQUAL "tech_two_lef_files")
    plant(${platform_lyt} ${RUN}/platform.lyt "   <lef-files>merged.lef</lef-files>\n"
      "   <lef-files>merged.lef</lef-files>\n   <lef-files>other.lef</lef-files>\n")
    expect(2 "tech.py: [^\n]*/platform.lyt: 2 <lef-files> elements, expected 1\n"
      ${PYTHON} ${scripts}/tech.py write --platform-lyt ${RUN}/platform.lyt ${lefs}
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)
  elseif(CASE STREQUAL "tech_garbled")
    file(READ ${platform_lyt} text)
    string(FIND "${text}" "</lefdef>" at)
    math(EXPR at "${at} + 200")
    string(SUBSTRING "${text}" 0 ${at} text)
    file(WRITE ${RUN}/platform.lyt "${text}")
    expect(2 "tech.py: [^\n]*/klayout.lyt: KLayout can't read it: XML parser error"
      ${PYTHON} ${scripts}/tech.py write --platform-lyt ${RUN}/platform.lyt ${lefs}
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)
    if(EXISTS ${RUN}/klayout.lyt)
      message(FATAL_ERROR "the unreadable tech file was left behind")
    endif()
  elseif(CASE STREQUAL "tech_missing_platform")
    expect(2 "tech.py: [^\n]*/nokit.lyt: No such file or directory\n"
      ${PYTHON} ${scripts}/tech.py write --platform-lyt ${RUN}/nokit.lyt ${lefs}
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)
  elseif(CASE STREQUAL "tech_missing_lef")
    expect(2 "tech.py: [^\n]*/none.lef: missing LEF\n"
      ${PYTHON} ${scripts}/tech.py write --platform-lyt ${platform_lyt} ${lefs} --lef ${RUN}/none.lef
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)

  # tech file: a written file with one wrong value, found by reading it back
  elseif(CASE MATCHES "^tech_check_")
    write_tech(${platform_lyt} ${RUN} ${RUN}/written.lyt)
    set(check_lefs ${lefs})
    if(CASE STREQUAL "tech_check_datatype")
      plant(${RUN}/written.lyt ${RUN}/klayout.lyt "<special-routing-datatype-string>0<"
        "<special-routing-datatype-string>20<")
      set(status 1)
      set(pattern "klayout.lyt: special-routing-datatype-string reads back as '20', intended '0'\n")
    elseif(CASE STREQUAL "tech_check_suffix")
      plant(${RUN}/written.lyt ${RUN}/klayout.lyt "<routing-suffix-string>.drawing<" "<routing-suffix-string>.drawin<")
      set(status 1)
      set(pattern "klayout.lyt: routing-suffix-string reads back as '.drawin', intended '.drawing'\n.*klayout.lyt: met1 routing \\(met1.drawin\\) lands on nothing, intended 68/20\n")
    elseif(CASE STREQUAL "tech_check_old_name")
      plant(${RUN}/written.lyt ${RUN}/klayout.lyt "<pins-suffix-string>.pin</pins-suffix-string>"
        "<pins-suffix>.pin</pins-suffix>")
      set(status 1)
      set(pattern "klayout.lyt:40: pins-suffix is still given; KLayout ignores it\n.*klayout.lyt: pins-suffix-string reads back as '.PIN', intended '.pin'\n")
    elseif(CASE STREQUAL "tech_check_produce")
      plant(${RUN}/written.lyt ${RUN}/klayout.lyt "   <produce-routing>" "   <produce-special-routing>false</produce-special-routing>\n   <produce-routing>")
      set(status 1)
      set(pattern "klayout.lyt: produce-special-routing reads back as false, intended true\n")
    elseif(CASE STREQUAL "tech_check_layer_map")
      plant(${RUN}/written.lyt ${RUN}/klayout.lyt "'met2.drawing : 69/20'" "'met2.drawing : 69/0'")
      set(status 1)
      set(pattern "klayout.lyt: met2 routing \\(met2.drawing\\) lands on 69/0, intended 69/20\n")
    elseif(CASE STREQUAL "tech_check_lef_files")
      file(COPY_FILE ${RUN}/written.lyt ${RUN}/klayout.lyt)
      list(REMOVE_AT check_lefs -1)
      list(REMOVE_AT check_lefs -1)
      set(status 1)
      set(pattern "klayout.lyt: lef-files reads back as \\[[^\n]*xor2_1.lef'\\], intended \\[[^\n]*merged.lef'\\]\n")
    elseif(CASE STREQUAL "tech_check_platform")
      file(COPY_FILE ${platform_lyt} ${RUN}/klayout.lyt)
      set(status 1)
      set(pattern "klayout.lyt:52: routing-suffix is still given; KLayout ignores it\n.*klayout.lyt: special-routing-suffix-string reads back as '', intended '.drawing'\n")
    else()
      message(FATAL_ERROR "unknown case ${CASE}")
    endif()
    expect(${status} "${pattern}" ${PYTHON} ${scripts}/tech.py check --platform-lyt ${platform_lyt} ${check_lefs}
      --reference-dir ${RUN} --out ${RUN}/klayout.lyt)

  # stream: missing or garbled input
  elseif(CASE STREQUAL "stream_missing_cell_gds")
    write_tech(${platform_lyt} ${SOURCE}/tests/cases/stream ${RUN}/klayout.lyt)
    expect(2 "LEF Cell 'xor2_1' has no matching GDS/OAS cell.*stream.py: [^\n]*block.def: 1 errors in the merge"
      ${PYTHON} ${scripts}/stream.py --tech ${RUN}/klayout.lyt --def ${case_def}
      --gds ${PLATFORM}/gds/sky130_fd_sc_hs.gds --out ${RUN}/block.gds)
    if(EXISTS ${RUN}/block.gds)
      message(FATAL_ERROR "the incomplete GDS was left behind")
    endif()
  elseif(CASE STREQUAL "stream_garbled_def")
    file(READ ${case_def} text)
    string(SUBSTRING "${text}" 0 2500 text)
    file(WRITE ${RUN}/block.def "${text}")
    write_tech(${platform_lyt} ${RUN} ${RUN}/klayout.lyt)
    expect(2 "stream.py: [^\n]*/block.def: KLayout can't stream it: Unexpected end of file"
      ${PYTHON} ${scripts}/stream.py --tech ${RUN}/klayout.lyt --def ${RUN}/block.def ${gds} --out ${RUN}/block.gds)
  elseif(CASE STREQUAL "stream_missing_def")
    write_tech(${platform_lyt} ${RUN} ${RUN}/klayout.lyt)
    expect(2 "stream.py: [^\n]*/none.def: missing input\n"
      ${PYTHON} ${scripts}/stream.py --tech ${RUN}/klayout.lyt --def ${RUN}/none.def ${gds} --out ${RUN}/block.gds)
  elseif(CASE STREQUAL "stream_no_design")
    plant(${case_def} ${RUN}/block.def "DESIGN stream_case ;\n" "")
    write_tech(${platform_lyt} ${RUN} ${RUN}/klayout.lyt)
    expect(2 "stream.py: [^\n]*/block.def: no DESIGN statement\n"
      ${PYTHON} ${scripts}/stream.py --tech ${RUN}/klayout.lyt --def ${RUN}/block.def ${gds} --out ${RUN}/block.gds)
  elseif(CASE STREQUAL "stream_lef_elsewhere")
    file(COPY_FILE ${case_def} ${RUN}/block.def)
    write_tech(${platform_lyt} ${SOURCE}/tests/cases/stream ${RUN}/klayout.lyt)
    expect(2 "stream.py: [^\n]*/klayout.lyt: lef-files entry [^\n]* is not found from the DEF's folder"
      ${PYTHON} ${scripts}/stream.py --tech ${RUN}/klayout.lyt --def ${RUN}/block.def ${gds} --out ${RUN}/block.gds)

  # count: one shape fewer or more in the GDS, of each kind of net
  elseif(CASE STREQUAL "count_ordinary_fewer")
    edit_gds(drop-wire 68/20 y)
    count(1 "count.py: met1 ordinary: 6 wire shapes in the database, 5 in the GDS\n" ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_special_fewer")
    edit_gds(drop-wire 71/20 VGND)
    count(1 "count.py: met4 special: 2 wire shapes in the database, 1 in the GDS\n" ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_ordinary_more")
    edit_gds(add-wire 69/20 a)
    count(1 "count.py: met2 ordinary: 5 wire shapes in the database, 6 in the GDS\n" ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_special_more")
    edit_gds(add-wire 72/20 VPWR)
    count(1 "count.py: met5 special: 1 wire shapes in the database, 2 in the GDS\n" ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_cut_fewer")
    edit_gds(drop-cut VIA_via2_3_1600_480_1_5_320_320 68/44)
    count(1 "count.py: via special: 11 via shapes in the database, 9 in the GDS\n" ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_via_fewer")
    edit_gds(drop-via VIA_L1M1_PR 2755 1665)
    count(1 "count.py: mcon ordinary: 5 via shapes in the database, 4 in the GDS\n" ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_via_moved")
    edit_gds(move-via VIA_M1M2_PR 13000 3330 0 10)
    count(1 "count.py: via M1M2_PR at \\(13000, 3340\\): none in the database\n" ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_unnamed")
    edit_gds(drop-name 70/20 b)
    count(1 "count.py: met3: a shape without a net name at " ${RUN}/block.gds ${case_def})

  # count: the block streamed with the platform's file as ORFS uses it, and with the three
  # options renamed but no special routing
  elseif(CASE STREQUAL "count_platform_tech")
    plant(${platform_lyt} ${RUN}/klayout.lyt "<lef-files>merged.lef</lef-files>"
      "<lef-files>${PLATFORM}/lef/sky130_fd_sc_hs.tlef</lef-files><lef-files>${PLATFORM}/lef/sky130_fd_sc_hs_merged.lef</lef-files><lef-files>${SOURCE}/cells/xor2_1/xor2_1.lef</lef-files>")
    prepare(${PYTHON} ${scripts}/stream.py --tech ${RUN}/klayout.lyt --def ${case_def} ${gds} --out ${RUN}/block.gds)
    count(1 "count.py: met1 ordinary: 6 wire shapes in the database, 0 in the GDS\n.*count.py: met1 special: 3 wire shapes in the database, 0 in the GDS\n"
      ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_no_special_routing")
    write_tech(${platform_lyt} ${SOURCE}/tests/cases/stream ${RUN}/written.lyt)
    file(READ ${RUN}/written.lyt text)
    string(REGEX REPLACE "\n *<special-routing-[a-z]+-string>[^<]*</special-routing-[a-z]+-string>" "" text "${text}")
    file(WRITE ${RUN}/klayout.lyt "${text}")
    prepare(${PYTHON} ${scripts}/stream.py --tech ${RUN}/klayout.lyt --def ${case_def} ${gds} --out ${RUN}/block.gds)
    count(1 "count.py: met1 special: 3 wire shapes in the database, 0 in the GDS\n"
      ${RUN}/block.gds ${case_def})

  # count: inputs it can't count
  elseif(CASE STREQUAL "count_mixed_net")
    plant(${case_def} ${RUN}/block.def "NETS 4 ;\n"
      "NETS 5 ;\n    - VPWR ( u2 VPWR ) + USE POWER\n      + ROUTED met1 ( 6000 3330 ) ( 6400 * ) ;\n")
    count(2 "count_db.py: net VPWR has ordinary and special wiring, which the GDS can't tell apart"
      ${BLOCK_GDS} ${RUN}/block.def)
  elseif(CASE STREQUAL "count_other_layers")
    plant(${PLATFORM}/lef/sky130_fd_sc_hs.tlef ${RUN}/six.tlef "END met5\n"
      "END met5\n\nLAYER met6\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n  PITCH 3.4 ;\n  WIDTH 1.6 ;\nEND met6\n")
    expect(2 "count.py: the database's routing and cut layers [^\n]*'met6'[^\n]* are not the kit's"
      ${PYTHON} ${scripts}/count.py --gds ${BLOCK_GDS} --def ${case_def} --lef ${RUN}/six.tlef
      --lef ${PLATFORM}/lef/sky130_fd_sc_hs_merged.lef --lef ${SOURCE}/cells/xor2_1/xor2_1.lef)
  elseif(CASE STREQUAL "count_missing_gds")
    count(2 "count.py: [^\n]*/none.gds: missing GDS\n" ${RUN}/none.gds ${case_def})
  elseif(CASE STREQUAL "count_garbled_gds")
    file(WRITE ${RUN}/block.gds "not a stream\n")
    count(2 "count.py: [^\n]*/block.gds: KLayout can't read it" ${RUN}/block.gds ${case_def})
  elseif(CASE STREQUAL "count_garbled_def")
    file(READ ${case_def} text)
    string(SUBSTRING "${text}" 0 2500 text)
    file(WRITE ${RUN}/block.def "${text}")
    count(2 "count.py: the database count failed \\(openroad exit [^\n]*\n[^\n]*Incomplete def file" ${BLOCK_GDS} ${RUN}/block.def)
  elseif(CASE STREQUAL "count_missing_def")
    count(2 "count.py: [^\n]*/none.def: missing input\n" ${BLOCK_GDS} ${RUN}/none.def)
  elseif(CASE STREQUAL "count_no_lef")
    expect(2 "count.py: a DEF needs --lef\n" ${PYTHON} ${scripts}/count.py --gds ${BLOCK_GDS} --def ${case_def})
  elseif(CASE STREQUAL "count_wrong_top")
    edit_gds(rename-top other)
    count(2 "count.py: [^\n]*/block.gds: no cell stream_case\n" ${RUN}/block.gds ${case_def})
  else()
    message(FATAL_ERROR "unknown case ${CASE}")
  endif()
  return()
endif()

# every step runs in $PYTHON_EXE's KLayout on the platform of $FLOW_HOME; without either it fails
set(stream_python $ENV{PYTHON_EXE})
if(NOT stream_python)
  set(stream_python PYTHON_EXE-is-not-set)
endif()
set(stream_platform $ENV{FLOW_HOME}/platforms/sky130hs)
set(stream_scripts ${CMAKE_SOURCE_DIR}/block/stream)
set(stream_case_dir ${CMAKE_SOURCE_DIR}/tests/cases/stream)
set(stream_run ${CMAKE_BINARY_DIR}/run/stream)
set(stream_cell_gds ${CMAKE_BINARY_DIR}/run/cells/xor2_1/xor2_1.gds)
set(stream_lefs --lef ${stream_platform}/lef/sky130_fd_sc_hs.tlef --lef ${stream_platform}/lef/sky130_fd_sc_hs_merged.lef
                --lef ${CMAKE_SOURCE_DIR}/cells/xor2_1/xor2_1.lef)
file(MAKE_DIRECTORY ${stream_run})

# the block streamed and counted
expect_exit(stream.tech 0 "tech.py: [^\n]*/klayout.lyt reads back as intended\n"
  COMMAND ${stream_python} ${stream_scripts}/tech.py write --platform-lyt ${stream_platform}/sky130hs.lyt
          ${stream_lefs} --reference-dir ${stream_case_dir} --out ${stream_run}/klayout.lyt)
set_tests_properties(stream.tech PROPERTIES FIXTURES_SETUP stream_tech)
expect_exit(stream.gds 0 "All LEF cells have matching GDS/OAS cells\n.*stream.py: wrote [^\n]*/block.gds\n"
  COMMAND ${stream_python} ${stream_scripts}/stream.py --tech ${stream_run}/klayout.lyt
          --def ${stream_case_dir}/block.def --gds ${stream_platform}/gds/sky130_fd_sc_hs.gds
          --gds ${stream_cell_gds} --out ${stream_run}/block.gds)
set_tests_properties(stream.gds PROPERTIES FIXTURES_REQUIRED "stream_tech;cells_xor2_1" FIXTURES_SETUP stream_gds)

# the counts of tests/cases/stream/block.def, worked out from the DEF line by line
set(stream_table "")
foreach(row "li1 ordinary 0 0 5 5" "mcon ordinary 0 0 5 5" "met1 ordinary 6 6 10 10" "met1 special 3 3 3 3"
            "via ordinary 0 0 5 5" "via special 0 0 11 11" "met2 ordinary 5 5 6 6" "met2 special 0 0 5 5"
            "via2 ordinary 0 0 1 1" "via2 special 0 0 5 5" "met3 ordinary 2 2 1 1" "met3 special 1 1 4 4"
            "via3 special 0 0 8 8" "met4 special 2 2 3 3" "via4 special 0 0 1 1" "met5 special 1 1 1 1")
  string(REPLACE " " " +" pattern "${row}")
  string(APPEND stream_table "${pattern}\n.*")
endforeach()
expect_exit(stream.count 0 "${stream_table}"
  COMMAND ${stream_python} ${stream_scripts}/count.py --gds ${stream_run}/block.gds
          --def ${stream_case_dir}/block.def ${stream_lefs})
set_tests_properties(stream.count PROPERTIES FIXTURES_REQUIRED stream_gds)

foreach(case tech_missing_option tech_given_twice tech_already_given tech_no_lef_files tech_two_lef_files
             tech_garbled tech_missing_platform tech_missing_lef tech_check_datatype tech_check_suffix tech_check_old_name
             tech_check_produce tech_check_layer_map tech_check_lef_files tech_check_platform
             stream_missing_cell_gds stream_garbled_def stream_missing_def stream_no_design stream_lef_elsewhere
             count_ordinary_fewer count_special_fewer count_ordinary_more count_special_more count_cut_fewer
             count_via_fewer count_via_moved count_unnamed count_platform_tech count_no_special_routing
             count_mixed_net count_other_layers count_missing_gds count_garbled_gds count_garbled_def
             count_missing_def count_no_lef count_wrong_top)
  add_test(NAME stream.${case}
    COMMAND ${CMAKE_COMMAND} -DSOURCE=${CMAKE_SOURCE_DIR} -DRUN=${stream_run}/${case}
            -DPYTHON=${stream_python} -DPLATFORM=${stream_platform} -DCELL_GDS=${stream_cell_gds}
            -DBLOCK_GDS=${stream_run}/block.gds -DCASE=${case} -P ${CMAKE_CURRENT_LIST_FILE})
  set_tests_properties(stream.${case} PROPERTIES FIXTURES_REQUIRED "stream_gds;cells_xor2_1")
endforeach()
