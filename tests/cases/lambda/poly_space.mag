magic
tech scmos
<< nwell >>
rect 0 25 22 48
<< active >>
rect 5 7 17 13
rect 5 30 17 42
<< poly >>
rect 10 5 12 44
rect 13 16 15 28
rect 3 19 10 23
<< nselect >>
rect 3 5 19 15
<< pselect >>
rect 3 28 19 44
<< contact >>
rect 6 9 8 11
rect 14 9 16 11
rect 6 35 8 37
rect 14 35 16 37
rect 4 20 6 22
<< metal1 >>
rect 0 0 22 4
rect 5 4 9 12
rect 13 8 17 38
rect 5 34 9 44
rect 0 44 22 48
rect 3 19 7 23
<< labels >>
rlabel metal1 11 46 11 46 0 VDD
rlabel metal1 11 2 11 2 0 GND
rlabel metal1 5 21 5 21 0 A
rlabel metal1 15 24 15 24 0 Y
<< end >>
