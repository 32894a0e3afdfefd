VERSION 5.7 ;
MACRO nand2_1
  CLASS CORE ;
  SIZE 1.440000 BY 3.330000 ;
END nand2_1
END LIBRARY
