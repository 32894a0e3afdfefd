# test input for the width tests: a width row whose max is given twice, which TOML forbids
kind = "cells"

[[spec]]
name = "xor2_1_width"
figure = "xor2_1.width_um"
max = 3.0
unit = "um"
max = 9.0
