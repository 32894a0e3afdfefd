# stands in for the sign-off's width rows, which read the GDS bounding box with the nwell overhang;
# a cell wider than its row would be a listed miss (label miss) and stand on signoff/pending
foreach(cell xor2_1 xnor2_1)
  add_test(NAME width.${cell}
    COMMAND $<TARGET_FILE:whorl> width --limits signoff/whorlgen.limits.toml
            --lef cells/${cell}/${cell}.lef --cell ${cell}
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
endforeach()
