# whorl width against each drawn cell's locked row; the sign-off's width rows read the GDS bounding box
# and are the check of the requirement, these cases test the command
foreach(cell xor2_1 xnor2_1 xor3_1 eq2_1)
  add_test(NAME width.${cell}
    COMMAND $<TARGET_FILE:whorl> width --limits signoff/whorlgen.limits.toml
            --lef cells/${cell}/${cell}.lef --cell ${cell}
    WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
endforeach()
