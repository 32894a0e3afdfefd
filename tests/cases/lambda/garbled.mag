magic
tech scmos
<< active >>
rect 5 7 17
<< end >>
