read_liberty $::env(CHARZ_LIB)
puts "cells [llength [get_lib_cells */*]]"
exit
