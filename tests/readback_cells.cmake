# the drawn cells, compacted afresh into the build folder, then read back by KLayout and by Magic
foreach(cell xor2_1 xnor2_1 xor3_1 eq2_1)
  set(cell_run ${CMAKE_BINARY_DIR}/run/cells/${cell})
  file(MAKE_DIRECTORY ${cell_run})
  add_test(NAME cells.${cell}.compact
    COMMAND $<TARGET_FILE:whorl> compact --rules rules/sky130_hs.rules --stick cells/${cell}/${cell}.stick
            --gds ${cell_run}/${cell}.gds --mag ${cell_run}/${cell}.mag --report ${cell_run}/${cell}.rpt
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
  set_tests_properties(cells.${cell}.compact PROPERTIES FIXTURES_SETUP cells_${cell})

  # Magic must find as many devices of each model as the CDL holds
  set(cell_cdl ${CMAKE_SOURCE_DIR}/cells/${cell}/${cell}.cdl)
  set_property(DIRECTORY APPEND PROPERTY CMAKE_CONFIGURE_DEPENDS ${cell_cdl})
  file(STRINGS ${cell_cdl} cell_nfets REGEX "^M[^ ]* .* sky130_fd_pr__nfet_01v8 ")
  file(STRINGS ${cell_cdl} cell_pfets REGEX "^M[^ ]* .* sky130_fd_pr__pfet_01v8 ")
  list(LENGTH cell_nfets cell_nfet_count)
  list(LENGTH cell_pfets cell_pfet_count)
  if(cell_nfet_count EQUAL 0 OR cell_pfet_count EQUAL 0)
    message(FATAL_ERROR "${cell_cdl} holds ${cell_nfet_count} nfets and ${cell_pfet_count} pfets")
  endif()
  geom_readback_cell(${cell} ${cell_run}/${cell}.gds ${cell_run}/${cell}.mag
                     --device sky130_fd_pr__nfet_01v8=${cell_nfet_count}
                     --device sky130_fd_pr__pfet_01v8=${cell_pfet_count})
  set_tests_properties(geom.${cell}.dump geom.${cell}.mag_readback PROPERTIES FIXTURES_REQUIRED cells_${cell})
endforeach()
