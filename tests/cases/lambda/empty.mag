magic
tech scmos
<< labels >>
rlabel metal1 11 46 11 46 0 VDD
<< end >>
