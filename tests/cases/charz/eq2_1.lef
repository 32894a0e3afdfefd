# test abstract of eq2_1: the SIZE alone, at the width of its nearest kit cell, for the characterisation and views tests
VERSION 5.7 ;
MACRO eq2_1
  CLASS CORE ;
  SIZE 8.160000 BY 3.330000 ;
END eq2_1
END LIBRARY
