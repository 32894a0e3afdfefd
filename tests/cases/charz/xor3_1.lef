# test abstract of xor3_1: the SIZE alone, at the width of its nearest kit cell, for the characterisation and views tests
VERSION 5.7 ;
MACRO xor3_1
  CLASS CORE ;
  SIZE 9.120000 BY 3.330000 ;
END xor3_1
END LIBRARY
