# the drawn cells, compacted afresh into the build folder, then read back by KLayout and by Magic
set(cells_fets_xor2_1 5)
set(cells_fets_xnor2_1 5)
set(cells_fets_xor3_1 10)
foreach(cell xor2_1 xnor2_1 xor3_1)
  set(cell_run ${CMAKE_BINARY_DIR}/run/cells/${cell})
  file(MAKE_DIRECTORY ${cell_run})
  add_test(NAME cells.${cell}.compact
    COMMAND $<TARGET_FILE:whorl> compact --rules rules/sky130_hs.rules --stick cells/${cell}/${cell}.stick
            --gds ${cell_run}/${cell}.gds --mag ${cell_run}/${cell}.mag --report ${cell_run}/${cell}.rpt
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
  set_tests_properties(cells.${cell}.compact PROPERTIES FIXTURES_SETUP cells_${cell})
  geom_readback_cell(${cell} ${cell_run}/${cell}.gds ${cell_run}/${cell}.mag
                     --device sky130_fd_pr__nfet_01v8=${cells_fets_${cell}}
                     --device sky130_fd_pr__pfet_01v8=${cells_fets_${cell}})
  set_tests_properties(geom.${cell}.dump geom.${cell}.mag_readback PROPERTIES FIXTURES_REQUIRED cells_${cell})
endforeach()
