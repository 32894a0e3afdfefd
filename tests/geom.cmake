add_executable(geom_sample ${CMAKE_CURRENT_SOURCE_DIR}/tools/geom_sample.cpp)
target_link_libraries(geom_sample PRIVATE whorlcore)

set(geom_readback_dir ${CMAKE_CURRENT_SOURCE_DIR}/readback)
set(geom_run_dir ${CMAKE_BINARY_DIR}/run/geom)
find_program(geom_magic magic)

# a missing Python or Magic makes every read-back test fail, never skip
set(geom_missing ${CMAKE_BINARY_DIR}/geom_missing.cmake)
file(WRITE ${geom_missing} "message(FATAL_ERROR \"\${missing} is not set or not found\")\n")
if(DEFINED ENV{PYTHON_EXE} AND NOT "$ENV{PYTHON_EXE}" STREQUAL "")
  set(geom_python $ENV{PYTHON_EXE})
else()
  set(geom_python ${CMAKE_COMMAND} -Dmissing=PYTHON_EXE -P ${geom_missing})
endif()

# read-back of one cell's GDS (KLayout against the core's reader) and .mag (Magic against the GDS)
function(geom_readback_cell cell gds mag)
  set(run ${geom_run_dir}/${cell})
  add_test(NAME geom.${cell}.dump COMMAND $<TARGET_FILE:geom_sample> dump ${gds} ${run}/dump/${cell}.dump)
  set_tests_properties(geom.${cell}.dump PROPERTIES FIXTURES_SETUP geom_${cell}_dump)
  add_test(NAME geom.${cell}.gds_readback
    COMMAND ${geom_python} ${geom_readback_dir}/gds_readback.py ${gds} ${run}/dump/${cell}.dump)
  set_tests_properties(geom.${cell}.gds_readback PROPERTIES FIXTURES_REQUIRED geom_${cell}_dump)
  add_test(NAME geom.${cell}.mag_readback
    COMMAND ${geom_python} ${geom_readback_dir}/mag_readback.py --magic ${geom_magic} ${ARGN}
            ${gds} ${mag} ${run}/mag_readback)
endfunction()

# sample cell, written from memory
set(geom_sample_dir ${geom_run_dir}/sample/write)
set(geom_sample_gds ${geom_sample_dir}/geom_sample.gds)
set(geom_sample_mag ${geom_sample_dir}/geom_sample.mag)
set(geom_sample_dump ${geom_sample_dir}/geom_sample.dump)
add_test(NAME geom.sample.write
  COMMAND $<TARGET_FILE:geom_sample> write ${geom_sample_gds} ${geom_sample_mag} ${geom_sample_dump})
set_tests_properties(geom.sample.write PROPERTIES FIXTURES_SETUP geom_sample)
add_test(NAME geom.sample.gds_readback
  COMMAND ${geom_python} ${geom_readback_dir}/gds_readback.py ${geom_sample_gds} ${geom_sample_dump})
add_test(NAME geom.sample.mag_readback
  COMMAND ${geom_python} ${geom_readback_dir}/mag_readback.py --magic ${geom_magic}
          --device sky130_fd_pr__nfet_01v8=1 --device sky130_fd_pr__pfet_01v8=1
          ${geom_sample_gds} ${geom_sample_mag} ${geom_run_dir}/sample/mag_readback)
set_tests_properties(geom.sample.gds_readback geom.sample.mag_readback PROPERTIES FIXTURES_REQUIRED geom_sample)

# damaged copies of the sample that each check must refuse
function(geom_damage name pattern)
  set(run ${geom_run_dir}/damage/${name})
  string(REPLACE "@RUN@" ${run} command "${ARGN}")
  expect_exit(geom.damage.${name} 1 "${pattern}" COMMAND ${geom_python} ${geom_readback_dir}/damage.py ${command})
  set_tests_properties(geom.damage.${name} PROPERTIES FIXTURES_REQUIRED geom_sample)
endfunction()

set(geom_mag_check ${geom_python} ${geom_readback_dir}/mag_readback.py --magic ${geom_magic})
set(geom_gds_check ${geom_python} ${geom_readback_dir}/gds_readback.py)

foreach(hint NPC NSDM PSDM)
  string(TOLOWER ${hint} layer)
  geom_damage(mag_without_${layer}_hint "FAIL ${layer} [0-9]+/[0-9]+: xor of"
    --match MASKHINTS_${hint} drop-property ${geom_sample_mag} @RUN@/geom_sample.mag
    -- ${geom_mag_check} ${geom_sample_gds} @RUN@/geom_sample.mag @RUN@/mag_readback)
endforeach()
geom_damage(mag_without_bbox "FAIL prBoundary 236/0 against boundary \\(235/4\\) 235/4: absent"
  --match FIXED_BBOX drop-property ${geom_sample_mag} @RUN@/geom_sample.mag
  -- ${geom_mag_check} ${geom_sample_gds} @RUN@/geom_sample.mag @RUN@/mag_readback)
geom_damage(mag_without_viali "FAIL mcon 67/44: absent"
  --match "<< viali >>" drop-line ${geom_sample_mag} @RUN@/geom_sample.mag
  -- ${geom_mag_check} ${geom_sample_gds} @RUN@/geom_sample.mag @RUN@/mag_readback)
geom_damage(mag_with_metal2 "FAIL unnamed 69/20: present only in Magic's GDS"
  --match "<< labels >>" --text "<< metal2 >>\\nrect 0 0 34 34" insert-before
  ${geom_sample_mag} @RUN@/geom_sample.mag
  -- ${geom_mag_check} ${geom_sample_gds} @RUN@/geom_sample.mag @RUN@/mag_readback)
geom_damage(mag_renamed_label "FAIL label A on li1.label 67/5 at \\(415, 1495\\) has no partner"
  --match "rlabel locali s 66 266 100 332 0 A" --text "rlabel locali s 66 266 100 332 0 B" replace-line
  ${geom_sample_mag} @RUN@/geom_sample.mag
  -- ${geom_mag_check} ${geom_sample_gds} @RUN@/geom_sample.mag @RUN@/mag_readback)
geom_damage(mag_garbled "FAIL magic in [^\n]* printed"
  garble-first-line ${geom_sample_mag} @RUN@/geom_sample.mag
  -- ${geom_mag_check} ${geom_sample_gds} @RUN@/geom_sample.mag @RUN@/mag_readback)
geom_damage(mag_truncated "FAIL magic in [^\n]* printed"
  truncate ${geom_sample_mag} @RUN@/geom_sample.mag
  -- ${geom_mag_check} ${geom_sample_gds} @RUN@/geom_sample.mag @RUN@/mag_readback)
geom_damage(gds_shape_dropped "FAIL licon1 66/44: xor of"
  --match "box licon1" drop-line ${geom_sample_dump} @RUN@/geom_sample.dump
  -- ${geom_gds_check} ${geom_sample_gds} @RUN@/geom_sample.dump)
geom_damage(gds_truncated "FAIL Unexpected end-of-file"
  truncate ${geom_sample_gds} @RUN@/geom_sample.gds
  -- ${geom_gds_check} @RUN@/geom_sample.gds ${geom_sample_dump})

expect_exit(geom.damage.mag_missing 1 "FAIL [^\n]*No such file"
  COMMAND ${geom_mag_check} ${geom_sample_gds} ${geom_run_dir}/damage/mag_missing/geom_sample.mag
          ${geom_run_dir}/damage/mag_missing/mag_readback)
set_tests_properties(geom.damage.mag_missing PROPERTIES FIXTURES_REQUIRED geom_sample)

# GDS input on and off the 5 nm grid, made from the built xor2_1; every command that reads GDS
# must stop on an off-grid shape with exit 2 and the shape's place
set(geom_grid_run ${geom_run_dir}/grid)
set(geom_grid_rules ${CMAKE_SOURCE_DIR}/rules/sky130_hs.rules)
set(geom_grid_runner ${CMAKE_SOURCE_DIR}/tests/check.cmake)
file(MAKE_DIRECTORY ${geom_grid_run})

function(geom_grid_case case)
  string(REPLACE "|" ";" options "${ARGN}")
  add_test(NAME geom.grid.${case}.make
    COMMAND ${geom_python} ${CMAKE_SOURCE_DIR}/tests/cases/geom/grid_case.py
            ${CMAKE_BINARY_DIR}/run/cells/xor2_1/xor2_1.gds ${geom_grid_run}/${case}.gds ${options})
  set_tests_properties(geom.grid.${case}.make PROPERTIES
    FIXTURES_REQUIRED cells_xor2_1 FIXTURES_SETUP geom_grid_${case})
endfunction()

# case command exit [MATCH regex]
function(geom_grid_run case command exit)
  cmake_parse_arguments(PARSE_ARGV 3 run "" "MATCH" "")
  set(gds ${geom_grid_run}/${case}.gds)
  if(command STREQUAL "check")
    set(arguments "check|--rules|${geom_grid_rules}|--gds|${gds}")
  elseif(command STREQUAL "extract")
    set(arguments "extract|--rules|${geom_grid_rules}|--gds|${gds}|--cdl|${CMAKE_SOURCE_DIR}/cells/xor2_1/xor2_1.cdl")
  else()
    set(arguments "lef|--rules|${geom_grid_rules}|--stick|${CMAKE_SOURCE_DIR}/cells/xor2_1/xor2_1.stick|--gds|${gds}|--out|${geom_grid_run}/${case}.lef")
  endif()
  set(options -DWHORL=$<TARGET_FILE:whorl> "-DARGS=${arguments}" -DEXIT=${exit})
  if(DEFINED run_MATCH)
    list(APPEND options "-DMATCH=${run_MATCH}")
  endif()
  add_test(NAME geom.grid.${case}.${command} COMMAND ${CMAKE_COMMAND} ${options} -P ${geom_grid_runner})
  set_tests_properties(geom.grid.${case}.${command} PROPERTIES FIXTURES_REQUIRED geom_grid_${case})
endfunction()

geom_grid_case(li1_wide_2nm --widen|2)
geom_grid_case(shift_3nm --shift|3)
geom_grid_case(half_nm_unit_wide_2_5nm --unit|0.5|--widen|2.5)
geom_grid_case(li1_wide_5nm --widen|5)
geom_grid_case(shift_5nm --shift|5)
geom_grid_case(half_nm_unit --unit|0.5)

# the widened box is the VGND rail's li1, 0 to 3.36 um
set(geom_grid_place "cell xor2_1, boundary [0-9]+ \\(XY record at byte [0-9]+\\) on")
foreach(command check extract lef)
  geom_grid_run(li1_wide_2nm ${command} 2
    MATCH "li1_wide_2nm\\.gds: ${geom_grid_place} li1 67/20: x = 3\\.362 um is off the 5 nm grid")
  geom_grid_run(shift_3nm ${command} 2
    MATCH "shift_3nm\\.gds: ${geom_grid_place} [a-zA-Z0-9.]+ [0-9]+/[0-9]+: x = -?[0-9]+\\.[0-9][0-9][38] um is off the 5 nm grid")
  geom_grid_run(half_nm_unit_wide_2_5nm ${command} 2
    MATCH "half_nm_unit_wide_2_5nm\\.gds: ${geom_grid_place} li1 67/20: x = 3\\.3625 um is off the 5 nm grid")
  geom_grid_run(li1_wide_5nm ${command} 0)
  geom_grid_run(half_nm_unit ${command} 0)
endforeach()

# the lef command refuses a prBoundary away from the origin, so the shifted cell is read by two
geom_grid_run(shift_5nm check 0)
geom_grid_run(shift_5nm extract 0)
